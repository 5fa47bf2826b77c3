// Atigm behavioural model: reference gm against temperature, range and trim code, for OpenVAF

`include "disciplines.vams"
`include "constants.vams"

module atigm(vdd, vss, en, rng, trim0, trim1, trim2, trim3, trim4, tst, tg, td, iout0, iout1, iout2, iout3);
    inout vdd, vss, en, rng, trim0, trim1, trim2, trim3, trim4, tst, tg, td, iout0, iout1, iout2, iout3;
    electrical vdd, vss, en, rng, trim0, trim1, trim2, trim3, trim4, tst, tg, td, iout0, iout1, iout2, iout3;

    // trim array as drawn
    parameter integer n_fixed = 40 from [1:inf);
    parameter real shim = 10 from (0:inf);
    parameter real length_a = 1.68 from (0:inf);
    parameter real length_b = 1.15 from (0:inf);
    parameter real width_a = 78.40 from (0:inf);
    parameter real width_b = 95.52 from (0:inf);

    // Fitted parameters. The defaults are the fit at tt on the extracted core (signoff sim model
    // --corner tt), which the model bench redoes at each corner.

    // resistor unit: heads (ohm) and body (ohm/um) at 27 C, and their temperature coefficients
    parameter real head = 72.758 from (0:inf);
    parameter real head_tc1 = 0.0001005;
    parameter real head_tc2 = 2.7688e-07;
    parameter real body = 56.642 from (0:inf);
    parameter real body_tc1 = 0.00050465;
    parameter real body_tc2 = 1.1808e-06;

    // switch on-resistance times width (ohm um) at 27 C
    parameter real ron = 755.25 from (0:inf);
    parameter real ron_tc1 = 0.0030805;
    parameter real ron_tc2 = -2.7418e-06;

    // loop term f = gm R_B of each range
    parameter real f0_low = 0.92509 from (0:inf);
    parameter real a1_low = -0.00014508;
    parameter real a2_low = 7.303e-07;
    parameter real p_low = 0.12192;
    parameter real f0_high = 0.83006 from (0:inf);
    parameter real a1_high = -0.00035483;
    parameter real a2_high = 9.9664e-07;
    parameter real p_high = 0.13929;

    // sink current over gm of each range (V), whose power of R_B/R_B16 drifts with temperature and bends
    parameter real v0_low = 0.070227 from (0:inf);
    parameter real b1_low = 0.0030476;
    parameter real b2_low = 1.3068e-06;
    parameter real q_low = -0.42729;
    parameter real qt_low = -0.0004872;
    parameter real q2_low = 0.17828;
    parameter real v0_high = 0.11453 from (0:inf);
    parameter real b1_high = 0.0039185;
    parameter real b2_high = 2.534e-06;
    parameter real q_high = -0.85312;
    parameter real qt_high = -0.0021865;
    parameter real q2_high = 0.36358;

    // loop current (M1's drain current) over gm of each range (V), shaped like the sinks' current
    parameter real w0_low = 0.069148 from (0:inf);
    parameter real d1_low = 0.0030774;
    parameter real d2_low = 1.3244e-06;
    parameter real r_low = -0.43091;
    parameter real rt_low = -0.00048452;
    parameter real r2_low = 0.17919;
    parameter real w0_high = 0.11316 from (0:inf);
    parameter real d1_high = 0.0039449;
    parameter real d2_high = 2.5612e-06;
    parameter real r_high = -0.85836;
    parameter real rt_high = -0.0021811;
    parameter real r2_high = 0.36464;

    // running supply current of each range, outputs excluded: k times the loop current plus a fixed part
    parameter real k_low = 3.0188 from (0:inf);
    parameter real i0_low = 1.0536e-06 from [0:inf);
    parameter real e1_low = -0.0010167;
    parameter real e2_low = 4.445e-06;
    parameter real k_high = 2.9924 from (0:inf);
    parameter real i0_high = 1.3958e-06 from [0:inf);
    parameter real e1_high = -0.0008911;
    parameter real e2_high = 2.3569e-06;

    // power-down supply current: a floor, and a leakage at 27 C activated with temperature (K)
    parameter real ioff_floor = 7.4196e-11 from [0:inf);
    parameter real ioff = 8.0732e-11 from [0:inf);
    parameter real ioff_activation = 7294.3 from [0:inf);

    // pin threshold width, lowest supply of the supply sweep, sink knee
    parameter real v_edge = 0.05 from (0:inf);
    parameter real vdd_min = 1.3 from (0:inf);
    parameter real v_knee = 0.08 from (0:inf);

    (* desc = "reference gm", units = "S" *) real gm;
    (* desc = "R_B, switches counted", units = "Ohm" *) real rb;
    (* desc = "R_B at code 16", units = "Ohm" *) real rb16;
    (* desc = "unit current of each sink", units = "A" *) real iref;
    (* desc = "loop current, M1's drain", units = "A" *) real iloop;
    (* desc = "supply current, outputs excluded", units = "A" *) real idd;

    real dt, unit_a, unit_b, r_on, r_rng;
    real s0, s1, s2, s3, s4, s_rng, s_en, on, run;
    real string_a, string_b, string_a16, string_b16, g_branch, g_branch16;
    real f_low, f_high, v_low, v_high, w_low, w_high, fixed_low, fixed_high, vdd_now, x;

    // one segment of WEIGHT units plus its shim, shunted by a switch that is on by S
    analog function real segment;
        input weight, unit, r_switch, s, shim_count;
        real weight, unit, r_switch, s, shim_count;
        begin
            segment = 1.0 / (1.0 / (weight * unit + unit / shim_count) + s / r_switch);
        end
    endfunction

    analog begin
        dt = $temperature - (27.0 + `P_CELSIUS0);
        vdd_now = V(vdd, vss);

        // a pin is on above half the supply
        s0 = 0.5 * (1.0 + tanh((V(trim0, vss) - 0.5 * vdd_now) / v_edge));
        s1 = 0.5 * (1.0 + tanh((V(trim1, vss) - 0.5 * vdd_now) / v_edge));
        s2 = 0.5 * (1.0 + tanh((V(trim2, vss) - 0.5 * vdd_now) / v_edge));
        s3 = 0.5 * (1.0 + tanh((V(trim3, vss) - 0.5 * vdd_now) / v_edge));
        s4 = 0.5 * (1.0 + tanh((V(trim4, vss) - 0.5 * vdd_now) / v_edge));
        s_rng = 0.5 * (1.0 + tanh((V(rng, vss) - 0.5 * vdd_now) / v_edge));
        s_en = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * vdd_now) / v_edge));

        // unit resistors and switches at this temperature
        unit_a = head * (1.0 + head_tc1 * dt + head_tc2 * dt * dt) + body * (1.0 + body_tc1 * dt + body_tc2 * dt * dt) * length_a;
        unit_b = head * (1.0 + head_tc1 * dt + head_tc2 * dt * dt) + body * (1.0 + body_tc1 * dt + body_tc2 * dt * dt) * length_b;
        r_on = ron * (1.0 + ron_tc1 * dt + ron_tc2 * dt * dt) / width_a;
        r_rng = ron * (1.0 + ron_tc1 * dt + ron_tc2 * dt * dt) / width_b;

        // R_B: string A, with string B and its series switch in parallel in the 200 uS range
        string_a = n_fixed * unit_a + segment(16, unit_a, r_on, s4, shim) + segment(8, unit_a, r_on, s3, shim)
            + segment(4, unit_a, r_on, s2, shim) + segment(2, unit_a, r_on, s1, shim) + segment(1, unit_a, r_on, s0, shim);
        string_b = n_fixed * unit_b + segment(16, unit_b, r_rng, s4, shim) + segment(8, unit_b, r_rng, s3, shim)
            + segment(4, unit_b, r_rng, s2, shim) + segment(2, unit_b, r_rng, s1, shim) + segment(1, unit_b, r_rng, s0, shim);
        g_branch = s_rng / (s_rng * string_b + r_rng);
        rb = 1.0 / (1.0 / string_a + g_branch);

        // the same at code 16
        string_a16 = n_fixed * unit_a + segment(16, unit_a, r_on, 1, shim) + segment(8, unit_a, r_on, 0, shim)
            + segment(4, unit_a, r_on, 0, shim) + segment(2, unit_a, r_on, 0, shim) + segment(1, unit_a, r_on, 0, shim);
        string_b16 = n_fixed * unit_b + segment(16, unit_b, r_rng, 1, shim) + segment(8, unit_b, r_rng, 0, shim)
            + segment(4, unit_b, r_rng, 0, shim) + segment(2, unit_b, r_rng, 0, shim) + segment(1, unit_b, r_rng, 0, shim);
        g_branch16 = s_rng / (s_rng * string_b16 + r_rng);
        rb16 = 1.0 / (1.0 / string_a16 + g_branch16);

        // gm R_B rises with R_B as the loop's inversion level falls
        f_low = f0_low * (1.0 + a1_low * dt + a2_low * dt * dt) * pow(rb / rb16, p_low);
        f_high = f0_high * (1.0 + a1_high * dt + a2_high * dt * dt) * pow(rb / rb16, p_high);
        x = ln(rb / rb16);
        v_low = v0_low * (1.0 + b1_low * dt + b2_low * dt * dt) * exp((q_low + qt_low * dt) * x + q2_low * x * x);
        v_high = v0_high * (1.0 + b1_high * dt + b2_high * dt * dt) * exp((q_high + qt_high * dt) * x + q2_high * x * x);
        w_low = w0_low * (1.0 + d1_low * dt + d2_low * dt * dt) * exp((r_low + rt_low * dt) * x + r2_low * x * x);
        w_high = w0_high * (1.0 + d1_high * dt + d2_high * dt * dt) * exp((r_high + rt_high * dt) * x + r2_high * x * x);
        fixed_low = i0_low * (1.0 + e1_low * dt + e2_low * dt * dt);
        fixed_high = i0_high * (1.0 + e1_high * dt + e2_high * dt * dt);

        // the loop runs above its lowest supply and with en high
        on = 0.5 * (1.0 + tanh((vdd_now - vdd_min) / 0.02));
        run = on * s_en;
        gm = run * ((1.0 - s_rng) * f_low + s_rng * f_high) / rb;
        iref = gm * ((1.0 - s_rng) * v_low + s_rng * v_high);
        iloop = gm * ((1.0 - s_rng) * w_low + s_rng * w_high);

        // Power-down leakage goes to zero with the supply, so the model draws nothing at 0 V.
        idd = (1.0 - s_rng) * (k_low * iloop + run * fixed_low) + s_rng * (k_high * iloop + run * fixed_high)
            + (1.0 - s_en) * (ioff_floor + ioff * exp(ioff_activation * (1.0 / (27.0 + `P_CELSIUS0) - 1.0 / $temperature)))
            * tanh(vdd_now / v_knee);
        I(vdd, vss) <+ idd;

        // four sinks, which need a few hundred mV to carry their current
        I(iout0, vss) <+ iref * tanh(V(iout0, vss) / v_knee);
        I(iout1, vss) <+ iref * tanh(V(iout1, vss) / v_knee);
        I(iout2, vss) <+ iref * tanh(V(iout2, vss) / v_knee);
        I(iout3, vss) <+ iref * tanh(V(iout3, vss) / v_knee);
    end
endmodule
