`include "disciplines.vams"

module ramp_source(VDD, VSS, ramp, rst, vstart, vref, decision, code6, code5, code4, code3, code2, code1, code0);
    inout VDD, VSS, ramp, rst, vstart, vref, decision;
    inout code6, code5, code4, code3, code2, code1, code0;
    electrical VDD, VSS, ramp, rst, vstart, vref, decision;
    electrical code6, code5, code4, code3, code2, code1, code0;

    // trim law, I(code) = i0 (a + b code / 128)
    parameter real i0 = 1.8e-6 from (0:inf);
    parameter real a = 0.76;
    parameter real b = 0.48;

    // relative output conductance at code 0 and its growth to code 128, about v_mid
    parameter real lambda0 = 0.0;
    parameter real lambda1 = 0.0;
    parameter real v_mid = 0.75;

    // saturation knee at code 0 and its move to code 128, and its width
    parameter real knee0 = 2.0;
    parameter real knee1 = 0.0;
    parameter real knee_width = 0.02 from (0:inf);

    // relative supply sensitivity about vdd_nominal
    parameter real supply_gain = 0.0;
    parameter real vdd_nominal = 1.8;

    // ramp node and reset
    parameter real c_ramp = 10e-12 from (0:inf);
    parameter real start_offset = 0.0;
    parameter real reset_on = 1.0 from (0:inf);
    parameter real reset_off = 1e-12 from [0:inf);

    // comparator threshold above vref, and the width of its soft edge
    parameter real threshold = 0.0;
    parameter real decision_width = 1e-4 from (0:inf);

    // logic levels read with a soft edge, so the code can change inside a time step
    parameter real logic_width = 0.02 from (0:inf);

    real supply, half, code, current, lambda, knee, drive, gate, share;

    analog function real level;
        input v, half, width;
        real v, half, width;
        level = 0.5 * (1.0 + tanh((v - half) / width));
    endfunction

    analog begin
        supply = V(VDD, VSS);
        half = supply / 2.0;

        code = 64.0 * level(V(code6, VSS), half, logic_width) + 32.0 * level(V(code5, VSS), half, logic_width)
             + 16.0 * level(V(code4, VSS), half, logic_width) + 8.0 * level(V(code3, VSS), half, logic_width)
             + 4.0 * level(V(code2, VSS), half, logic_width) + 2.0 * level(V(code1, VSS), half, logic_width)
             + level(V(code0, VSS), half, logic_width);

        // current path
        lambda = lambda0 + lambda1 * code / 128.0;
        knee = knee0 + knee1 * code / 128.0;
        drive = i0 * (a + b * code / 128.0) * (1.0 + supply_gain * (supply - vdd_nominal));
        current = drive * (1.0 - lambda * (V(ramp, VSS) - v_mid))
                / (1.0 + limexp((V(ramp, VSS) - knee) / knee_width));
        I(VDD, ramp) <+ current;

        // ramp node, held at the start level while rst is high
        gate = level(V(rst, VSS), half, logic_width);
        I(ramp, VSS) <+ ddt(c_ramp * V(ramp, VSS));
        I(ramp, vstart) <+ (reset_off + reset_on * gate) * (V(ramp, vstart) - start_offset);

        // comparator level, latched by the bench at the strobe
        share = level(V(ramp, vref), threshold, decision_width);
        V(decision, VSS) <+ supply * share;
    end
endmodule
