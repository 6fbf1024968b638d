`include "disciplines.vams"

module ramp_source(VDD, VSS, ramp);
    inout VDD, VSS, ramp;
    electrical VDD, VSS, ramp;

    parameter real i0 = 1.8e-6 from (0:inf);
    parameter real a = 0.76;
    parameter real b0 = 0.48;
    parameter real b1 = 0.96;
    parameter real b2 = 1.92;
    parameter real b3 = 3.84;
    parameter real b4 = 7.68;
    parameter real b5 = 15.36;
    parameter real b6 = 30.72;
    parameter real share_x2 = 0.5;
    parameter real share_x4 = 0.25;
    parameter real lambda0 = 0.0;
    parameter real lambda1 = 0.0;
    parameter real v_mid = 0.75;
    parameter real knee0 = 2.0;
    parameter real knee1 = 0.0;
    parameter real knee_width0 = 0.05 from (0:inf);
    parameter real knee_width1 = 0.0;
    parameter real supply_gain0 = 0.0;
    parameter real supply_gain1 = 0.0;
    parameter real vdd_nominal = 1.8;
    parameter real supply_coupling0 = 0.0;
    parameter real supply_coupling1 = 0.0;
    parameter real c_ramp = 10e-12 from (0:inf);
    parameter real c_slope = 0.0;
    parameter real c_curve = 0.0;
    parameter real reset_resistance = 1.0 from (0:inf);
    parameter real reset_off = 1e-12 from [0:inf);
    parameter real release_step = 0.0;
    parameter real threshold = 0.0;
    parameter real decision_width = 1e-4 from (0:inf);
    parameter real logic_width = 0.02 from (0:inf);

    analog begin
        I(VDD, ramp) <+ i0 * a;
    end
endmodule
