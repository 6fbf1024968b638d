`include "disciplines.vams"

module ramp_source(VDD, VSS, ramp, rst, vstart, vref, decision, code6, code5, code4, code3, code2, code1, code0,
                   gain1, gain0);
    inout VDD, VSS, ramp, rst, vstart, vref, decision;
    inout code6, code5, code4, code3, code2, code1, code0, gain1, gain0;
    electrical VDD, VSS, ramp, rst, vstart, vref, decision;
    electrical code6, code5, code4, code3, code2, code1, code0, gain1, gain0;

    // trim law, I(code) = i0 (a + sum of b_k bit_k / 128)
    parameter real i0 = 1.8e-6 from (0:inf);
    parameter real a = 0.76;
    parameter real b0 = 0.48;
    parameter real b1 = 0.96;
    parameter real b2 = 1.92;
    parameter real b3 = 3.84;
    parameter real b4 = 7.68;
    parameter real b5 = 15.36;
    parameter real b6 = 30.72;

    // output current at x2 and x4 as a fraction of the x1 current
    parameter real share_x2 = 0.5;
    parameter real share_x4 = 0.25;

    // relative output conductance at code 0 and its growth to code 128, about v_mid
    parameter real lambda0 = 0.0;
    parameter real lambda1 = 0.0;
    parameter real v_mid = 0.75;

    // saturation knee: where the current has fallen 1 % below its line, and the width of the fall
    parameter real knee0 = 2.0;
    parameter real knee1 = 0.0;
    parameter real knee_width0 = 0.05 from (0:inf);
    parameter real knee_width1 = 0.0;

    // supply: relative static sensitivity about vdd_nominal, and the coupling capacitance into the ramp
    parameter real supply_gain0 = 0.0;
    parameter real supply_gain1 = 0.0;
    parameter real vdd_nominal = 1.8;
    parameter real supply_coupling0 = 0.0;
    parameter real supply_coupling1 = 0.0;

    // ramp node capacitance about v_mid
    parameter real c_ramp = 10e-12 from (0:inf);
    parameter real c_slope = 0.0;
    parameter real c_curve = 0.0;

    // reset switch and the step that its release leaves on the ramp, positive downwards
    parameter real reset_resistance = 1.0 from (0:inf);
    parameter real reset_off = 1e-12 from [0:inf);
    parameter real release_step = 0.0;

    // comparator threshold above vref, and the width of its soft edge
    parameter real threshold = 0.0;
    parameter real decision_width = 1e-4 from (0:inf);

    // logic levels read with a soft edge, so the code can change inside a time step
    parameter real logic_width = 0.02 from (0:inf);

    real supply, half, fraction, weight, current, lambda, knee, width, gain, coupling;
    real swing, charge, capacitance, gate, released, share, segment1, segments23;

    analog function real level;
        input v, half, width;
        real v, half, width;
        level = 0.5 * (1.0 + tanh((v - half) / width));
    endfunction

    analog begin
        supply = V(VDD, VSS);
        half = supply / 2.0;

        // code bits
        weight = b6 * level(V(code6, VSS), half, logic_width) + b5 * level(V(code5, VSS), half, logic_width)
               + b4 * level(V(code4, VSS), half, logic_width) + b3 * level(V(code3, VSS), half, logic_width)
               + b2 * level(V(code2, VSS), half, logic_width) + b1 * level(V(code1, VSS), half, logic_width)
               + b0 * level(V(code0, VSS), half, logic_width);
        fraction = (64.0 * level(V(code6, VSS), half, logic_width) + 32.0 * level(V(code5, VSS), half, logic_width)
                 + 16.0 * level(V(code4, VSS), half, logic_width) + 8.0 * level(V(code3, VSS), half, logic_width)
                 + 4.0 * level(V(code2, VSS), half, logic_width) + 2.0 * level(V(code1, VSS), half, logic_width)
                 + level(V(code0, VSS), half, logic_width)) / 128.0;

        // output segments: 0 always on, 1 off at x4, 2 and 3 off at x2 and x4
        segment1 = 1.0 - level(V(gain1, VSS), half, logic_width);
        segments23 = segment1 * (1.0 - level(V(gain0, VSS), half, logic_width));

        // current path
        lambda = lambda0 + lambda1 * fraction;
        knee = knee0 + knee1 * fraction;
        width = knee_width0 + knee_width1 * fraction;
        gain = supply_gain0 + supply_gain1 * fraction;
        coupling = supply_coupling0 + supply_coupling1 * fraction;
        current = i0 * (a + weight / 128.0) * (1.0 + gain * (supply - vdd_nominal))
                * (1.0 - lambda * (V(ramp, VSS) - v_mid))
                / (1.0 + limexp((V(ramp, VSS) - knee) / width) / 99.0)
                * (share_x4 + (share_x2 - share_x4) * segment1 + (1.0 - share_x2) * segments23);
        I(VDD, ramp) <+ current;
        I(VDD, ramp) <+ coupling * ddt(supply);

        // ramp node
        swing = V(ramp, VSS) - v_mid;
        charge = c_ramp * swing + c_slope * swing * swing / 2.0 + c_curve * swing * swing * swing / 3.0;
        capacitance = c_ramp + c_slope * swing + c_curve * swing * swing;
        I(ramp, VSS) <+ ddt(charge);

        // reset switch, held at vstart while rst is high
        // the release step is injected well below the switching level, where the switch no longer
        // conducts, or vstart would take the charge back.
        gate = level(V(rst, VSS), half, logic_width);
        released = level(V(rst, VSS), half - 15.0 * logic_width, logic_width);
        I(ramp, vstart) <+ (reset_off + gate / reset_resistance) * V(ramp, vstart);
        I(ramp, VSS) <+ -release_step * capacitance * ddt(released);

        // comparator level, latched by the bench at the strobe
        share = level(V(ramp, vref), threshold, decision_width);
        V(decision, VSS) <+ supply * share;
    end
endmodule
