// GAMUX channel model

`include "constants.vams"
`include "disciplines.vams"

module gamux_channel(in0, in1, in2, in3, out, sel0, sel1, gain0, gain1, vcm, ib, vdd, vss);
    inout in0, in1, in2, in3, out, sel0, sel1, gain0, gain1, vcm, ib, vdd, vss;
    electrical in0, in1, in2, in3, out, sel0, sel1, gain0, gain1, vcm, ib, vdd, vss;
    electrical ym, z1, z2, z3;

    // Input network
    (*type="instance"*) parameter real ron = 158 from (0:inf);          // ohm, mux on-resistance at mid-rail
    (*type="instance"*) parameter real c_in_on = 91e-15 from [0:inf);   // F, selected input pin
    (*type="instance"*) parameter real c_in_off = 52e-15 from [0:inf);  // F, unselected input pin
    (*type="instance"*) parameter real c_ym = 291e-15 from [0:inf);     // F, mux output with its wiring
    (*type="instance"*) parameter real c_y = 152e-15 from [0:inf);      // F, Y pin of the gain conveyor
    (*type="instance"*) parameter real g_off = 1e-12 from [0:inf);      // S, off switch leakage

    // Gain and offset, each gain setting
    (*type="instance"*) parameter real gain_g1 = 1.000 from (0:inf);
    (*type="instance"*) parameter real gain_g2 = 1.994 from (0:inf);
    (*type="instance"*) parameter real gain_g4 = 3.976 from (0:inf);
    (*type="instance"*) parameter real vos_g1 = -2.7e-3;                // V, input-referred
    (*type="instance"*) parameter real vos_g2 = -1.9e-3;                // V, input-referred
    (*type="instance"*) parameter real vos_g4 = -1.6e-3;                // V, input-referred

    // Pole pair from Y to the output, each gain setting
    (*type="instance"*) parameter real f0_g1 = 52e6 from (0:inf);       // Hz
    (*type="instance"*) parameter real f0_g2 = 44.6e6 from (0:inf);     // Hz
    (*type="instance"*) parameter real f0_g4 = 35.7e6 from (0:inf);     // Hz
    (*type="instance"*) parameter real q_g1 = 0.59 from (0:inf);
    (*type="instance"*) parameter real q_g2 = 0.66 from (0:inf);
    (*type="instance"*) parameter real q_g4 = 0.72 from (0:inf);

    // Slew rate at the output and the tail after slewing, each gain setting
    // The tail follows lead times the slew rate through a lag of decay while the output slews,
    // and what the lag still holds when the slewing ends is left on the output and decays.
    (*type="instance"*) parameter real slew_rise_g1 = 20e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real slew_rise_g2 = 25e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real slew_rise_g4 = 25e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real slew_fall_g1 = 20e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real slew_fall_g2 = 25e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real slew_fall_g4 = 25e6 from (0:inf);    // V/s
    (*type="instance"*) parameter real lead_rise_g1 = 3.2e-9;               // s
    (*type="instance"*) parameter real lead_rise_g2 = 0;                    // s
    (*type="instance"*) parameter real lead_rise_g4 = 0;                    // s
    (*type="instance"*) parameter real lead_fall_g1 = 4.9e-9;               // s
    (*type="instance"*) parameter real lead_fall_g2 = 0;                    // s
    (*type="instance"*) parameter real lead_fall_g4 = 0;                    // s
    (*type="instance"*) parameter real decay_g1 = 17e-9 from [0:inf);       // s
    (*type="instance"*) parameter real decay_g2 = 0 from [0:inf);           // s
    (*type="instance"*) parameter real decay_g4 = 0 from [0:inf);           // s

    // Swing
    (*type="instance"*) parameter real clip_high = 0.094;               // V below vdd, negative beyond it
    (*type="instance"*) parameter real clip_low = 0.091;                // V above vss, negative beyond it
    (*type="instance"*) parameter real knee_high = 0.05 from (0:inf);   // V, width of the upper clipping knee
    (*type="instance"*) parameter real knee_low = 0.03 from (0:inf);    // V, width of the lower clipping knee

    // Pins
    (*type="instance"*) parameter real idd = 1.29e-3 from [0:inf);      // A, quiescent supply current
    (*type="instance"*) parameter real ib_nom = 10e-6 from (0:inf);     // A, reference into ib
    (*type="instance"*) parameter real v_ib = 1.073 from (0:inf);       // V, ib pin at ib_nom
    (*type="instance"*) parameter real v_ib_ov = 0.2 from (0:inf);      // V, overdrive of the ib pin device
    (*type="instance"*) parameter real r_out = 1 from (0:inf);          // ohm
    (*type="instance"*) parameter real g_leak = 1e-9 from [0:inf);      // S, ib pin below threshold
    (*type="instance"*) parameter real v_logic = 0.1 from (0:inf);      // V, width of the control pin threshold

    real half, s0, s1, g0, g1;
    real w0, w1, w2, w3, wg1, wg2, wg4;
    real gain, vos, omega, q, target, zmax, zmin, zabs, zclip, pin;
    real rise, fall, limit, rate, saturation, lead, decay, drive, shown;
    real c_norm;

    // Soft-plus, the smooth form of max(x, 0)
    analog function real softplus;
        input x, width;
        real x, width;
        begin
            if (x / width > 40)
                softplus = x;
            else
                softplus = width * ln(1 + exp(x / width));
        end
    endfunction

    analog begin
        c_norm = 1e-12;
        half = V(vdd, vss) / 2;

        // Control pins against half the supply
        s0 = 0.5 * (1 + tanh((V(sel0, vss) - half) / v_logic));
        s1 = 0.5 * (1 + tanh((V(sel1, vss) - half) / v_logic));
        g0 = 0.5 * (1 + tanh((V(gain0, vss) - half) / v_logic));
        g1 = 0.5 * (1 + tanh((V(gain1, vss) - half) / v_logic));

        // Channel weights
        w0 = (1 - s1) * (1 - s0);
        w1 = (1 - s1) * s0;
        w2 = s1 * (1 - s0);
        w3 = s1 * s0;

        // Gain weights: 00 gives 1, 01 gives 2, 1x gives 4
        wg4 = g1;
        wg2 = (1 - g1) * g0;
        wg1 = (1 - g1) * (1 - g0);

        gain = wg1 * gain_g1 + wg2 * gain_g2 + wg4 * gain_g4;
        vos = wg1 * vos_g1 + wg2 * vos_g2 + wg4 * vos_g4;
        omega = `M_TWO_PI * (wg1 * f0_g1 + wg2 * f0_g2 + wg4 * f0_g4);
        q = wg1 * q_g1 + wg2 * q_g2 + wg4 * q_g4;
        rise = wg1 * slew_rise_g1 + wg2 * slew_rise_g2 + wg4 * slew_rise_g4;
        fall = wg1 * slew_fall_g1 + wg2 * slew_fall_g2 + wg4 * slew_fall_g4;
        decay = wg1 * decay_g1 + wg2 * decay_g2 + wg4 * decay_g4;

        // Input pins
        I(in0, vss) <+ (c_in_off + w0 * (c_in_on - c_in_off)) * ddt(V(in0, vss));
        I(in1, vss) <+ (c_in_off + w1 * (c_in_on - c_in_off)) * ddt(V(in1, vss));
        I(in2, vss) <+ (c_in_off + w2 * (c_in_on - c_in_off)) * ddt(V(in2, vss));
        I(in3, vss) <+ (c_in_off + w3 * (c_in_on - c_in_off)) * ddt(V(in3, vss));

        // Multiplexer switches into ym
        I(in0, ym) <+ (w0 / ron + g_off) * V(in0, ym);
        I(in1, ym) <+ (w1 / ron + g_off) * V(in1, ym);
        I(in2, ym) <+ (w2 / ron + g_off) * V(in2, ym);
        I(in3, ym) <+ (w3 / ron + g_off) * V(in3, ym);

        // Capacitance at ym and at the Y pin
        I(ym, vss) <+ (c_ym + c_y) * ddt(V(ym, vss));

        // Gain stage and buffer: pole pair from Y to the output, slew-limited, about vcm
        target = gain * (V(ym, vcm) + vos);
        if (V(z2) > 0) begin
            limit = rise;
            lead = wg1 * lead_rise_g1 + wg2 * lead_rise_g2 + wg4 * lead_rise_g4;
        end else begin
            limit = fall;
            lead = wg1 * lead_fall_g1 + wg2 * lead_fall_g2 + wg4 * lead_fall_g4;
        end
        rate = limit * tanh(omega * V(z2) / limit);
        I(z1) <+ c_norm * ddt(V(z1));
        I(z1) <+ -c_norm * rate;
        I(z2) <+ c_norm * ddt(V(z2));
        I(z2) <+ -c_norm * omega * (target - V(z1) - V(z2) / q);

        // Tail, driven only while the output slews and shown only once the slewing ends
        // The eighth power keeps the drive out of small signals and of a sine well under the
        // slew rate, so neither the pole pair nor the distortion sees it. The square opens the
        // output to the tail later than the drive starts, so the output does not step back
        // while the lag charges.
        saturation = tanh(omega * V(z2) / limit);
        saturation = saturation * saturation;
        shown = 1 - saturation;
        saturation = saturation * saturation;
        saturation = saturation * saturation;
        I(z3) <+ c_norm * decay * ddt(V(z3));
        drive = lead * rate * saturation;
        I(z3) <+ c_norm * (V(z3) - drive);

        // Swing, clipped smoothly at both rails
        zmax = V(vdd) - clip_high;
        zmin = V(vss) + clip_low;
        zabs = V(vcm) + V(z1) + (V(z3) - drive) * shown;
        zclip = zabs - softplus(zabs - zmax, knee_high) + softplus(zmin - zabs, knee_low);

        // Output
        I(out) <+ (V(out) - zclip) / r_out;

        // Supply and bias pins
        I(vdd, vss) <+ idd;
        pin = softplus(V(ib, vss) - v_ib + v_ib_ov, 0.02) / v_ib_ov;
        I(ib, vss) <+ ib_nom * pin * pin + g_leak * V(ib, vss);
    end
endmodule
