`include "disciplines.vams"

module ramp_source(VDD, VSS, ramp);
    inout VDD, VSS, ramp;
    electrical VDD, VSS, ramp;

    parameter real i0 = 1.8e-6 from (0:inf);
    parameter real a = 0.76;
    parameter real b = 0.48;
    parameter real lambda0 = 0.0;
    parameter real lambda1 = 0.0;
    parameter real v_mid = 0.75;
    parameter real knee0 = 2.0;
    parameter real knee1 = 0.0;
    parameter real knee_width = 0.02 from (0:inf);
    parameter real supply_gain = 0.0;
    parameter real vdd_nominal = 1.8;
    parameter real c_ramp = 10e-12 from (0:inf);
    parameter real start_offset = 0.0;
    parameter real reset_on = 1.0 from (0:inf);
    parameter real reset_off = 1e-12 from [0:inf);
    parameter real threshold = 0.0;

    analog begin
        I(VDD, ramp) <+ i0 * (a + b / 2.0);
    end
endmodule
