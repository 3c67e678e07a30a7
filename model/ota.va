// Bulk-driven OTA model
`include "constants.vams"
`include "disciplines.vams"

module lpf_ota(vdd, vss, inp, inn, out, ib);
    inout vdd, vss, inp, inn, out, ib;
    electrical vdd, vss, inp, inn, out, ib;
    electrical side_a1, side_a2, side_b1, side_b2;

    // bias diode and reference
    parameter real unit = 0.2377e-9 from (0:inf);
    parameter real diode_i0 = 1e-15 from (0:inf);
    parameter real diode_slope = 0.05 from (0:inf);
    parameter real diode_curve = 0.0;
    parameter real vc = 0.5;

    // log trends in the bias current: p0 + p1 L + p2 L^2, L = ln(I/unit)
    parameter real gm_0 = -19.7, gm_1 = 0.88, gm_2 = 0.0;
    parameter real pole_0 = 6.6, pole_1 = 0.85, pole_2 = 0.0;
    parameter real pole_ratio_0 = 0.0, pole_ratio_1 = 0.0, pole_ratio_2 = 0.0;
    parameter real vl_0 = -1.0, vl_1 = 0.1, vl_2 = 0.0;
    parameter real h2p_0 = 0.0, h2p_1 = 0.0, h2p_2 = 0.0;
    parameter real h4p_0 = 0.0, h4p_1 = 0.0, h4p_2 = 0.0;
    parameter real h2n_0 = 0.0, h2n_1 = 0.0, h2n_2 = 0.0;
    parameter real h4n_0 = 0.0, h4n_1 = 0.0, h4n_2 = 0.0;
    parameter real vos_0 = 0.0, vos_1 = 0.0, vos_2 = 0.0;
    parameter real go_0 = -25.0, go_1 = 0.85, go_2 = 0.0;
    parameter real knee_hi_0 = -40.0, knee_hi_1 = 0.0, knee_hi_2 = 0.0;
    parameter real slope_hi_0 = -3.5, slope_hi_1 = 0.0, slope_hi_2 = 0.0;
    parameter real knee_lo_0 = -40.0, knee_lo_1 = 0.0, knee_lo_2 = 0.0;
    parameter real slope_lo_0 = -3.5, slope_lo_1 = 0.0, slope_lo_2 = 0.0;
    parameter real comp1_0 = 0.0, comp1_1 = 0.0, comp1_2 = 0.0;
    parameter real comp2_0 = 0.0, comp2_1 = 0.0, comp2_2 = 0.0;
    parameter real co_0 = -30.0, co_1 = 0.0, co_2 = 0.0;
    parameter real cinp_0 = -30.0, cinp_1 = 0.0, cinp_2 = 0.0;
    parameter real cinn_0 = -30.0, cinn_1 = 0.0, cinn_2 = 0.0;
    parameter real cinp1_0 = 0.0, cinp1_1 = 0.0, cinp1_2 = 0.0;
    parameter real cinp2_0 = 0.0, cinp2_1 = 0.0, cinp2_2 = 0.0;
    parameter real cinn1_0 = 0.0, cinn1_1 = 0.0, cinn1_2 = 0.0;
    parameter real cinn2_0 = 0.0, cinn2_1 = 0.0, cinn2_2 = 0.0;
    parameter real ginp_0 = 0.0, ginp_1 = 0.0, ginp_2 = 0.0;
    parameter real ginn_0 = 0.0, ginn_1 = 0.0, ginn_2 = 0.0;
    parameter real white_0 = -140.0, white_1 = 1.0, white_2 = 0.0;
    parameter real flicker_0 = -140.0, flicker_1 = 1.0, flicker_2 = 0.0;
    parameter real log_min = -3.0, log_max = 4.0;

    real vdiode, bias, level, gm, pole, pole_ratio, tau, tau2, vl, h2p, h4p, h2n, h4n, vos, go, comp1, comp2;
    real knee_hi, slope_hi, knee_lo, slope_lo;
    real co, cinp, cinp1, cinp2, cinn, cinn1, cinn2, ginp, ginn, white, flicker;
    real xp, xn, xo, drive, share, compliance;

    // The internal nodes carry volts; gx scales their currents above abstol.
    localparam real gx = 1e-3;
    localparam real share_min = 0.01;

    analog begin
        // bias current drawn like the two series lvt diodes
        vdiode = V(vdd, ib);
        bias = diode_i0 * limexp(vdiode / diode_slope + diode_curve * vdiode * vdiode);
        I(vdd, ib) <+ bias;

        // position of the bias on the fitted trends
        level = min(max(ln(max(bias, 1e-30) / unit), log_min), log_max);
        gm = exp(gm_0 + gm_1 * level + gm_2 * level * level);
        pole = exp(pole_0 + pole_1 * level + pole_2 * level * level);
        pole_ratio = exp(pole_ratio_0 + pole_ratio_1 * level + pole_ratio_2 * level * level);
        vl = exp(vl_0 + vl_1 * level + vl_2 * level * level);
        h2p = h2p_0 + h2p_1 * level + h2p_2 * level * level;
        h4p = h4p_0 + h4p_1 * level + h4p_2 * level * level;
        h2n = h2n_0 + h2n_1 * level + h2n_2 * level * level;
        h4n = h4n_0 + h4n_1 * level + h4n_2 * level * level;
        vos = vos_0 + vos_1 * level + vos_2 * level * level;
        go = exp(go_0 + go_1 * level + go_2 * level * level);
        knee_hi = exp(knee_hi_0 + knee_hi_1 * level + knee_hi_2 * level * level);
        slope_hi = exp(slope_hi_0 + slope_hi_1 * level + slope_hi_2 * level * level);
        knee_lo = exp(knee_lo_0 + knee_lo_1 * level + knee_lo_2 * level * level);
        slope_lo = exp(slope_lo_0 + slope_lo_1 * level + slope_lo_2 * level * level);
        comp1 = comp1_0 + comp1_1 * level + comp1_2 * level * level;
        comp2 = comp2_0 + comp2_1 * level + comp2_2 * level * level;
        co = exp(co_0 + co_1 * level + co_2 * level * level);
        cinp = exp(cinp_0 + cinp_1 * level + cinp_2 * level * level);
        cinn = exp(cinn_0 + cinn_1 * level + cinn_2 * level * level);
        cinp1 = cinp1_0 + cinp1_1 * level + cinp1_2 * level * level;
        cinp2 = cinp2_0 + cinp2_1 * level + cinp2_2 * level * level;
        cinn1 = cinn1_0 + cinn1_1 * level + cinn1_2 * level * level;
        cinn2 = cinn2_0 + cinn2_1 * level + cinn2_2 * level * level;
        ginp = ginp_0 + ginp_1 * level + ginp_2 * level * level;
        ginn = ginn_0 + ginn_1 * level + ginn_2 * level * level;
        white = exp(white_0 + white_1 * level + white_2 * level * level);
        flicker = exp(flicker_0 + flicker_1 * level + flicker_2 * level * level);
        tau = 1.0 / (`M_TWO_PI * pole);
        tau2 = tau / pole_ratio;

        // drive: offset, compression of the difference, even order of each input
        xp = V(inp, vss) - vc;
        xn = V(inn, vss) - vc;
        drive = vl * tanh((xp - xn - vos) / vl) + h2p * xp * xp + h4p * xp * xp * xp * xp
              + h2n * xn * xn + h4n * xn * xn * xn * xn;

        // Lag: each side's current passes two mirror poles, the second pole_ratio times the
        // first, each proportional to its own current as in weak inversion. The nodes hold the
        // log of the current over its bias share, so that a starved side slows down without a
        // second operating point.
        share = drive / vl;
        I(side_a1) <+ gx * tau * ddt(V(side_a1)) - gx * (max(1.0 + share, share_min) - limexp(V(side_a1)));
        I(side_a2) <+ gx * tau2 * ddt(V(side_a2)) - gx * (limexp(V(side_a1)) - limexp(V(side_a2)));
        I(side_b1) <+ gx * tau * ddt(V(side_b1)) - gx * (max(1.0 - share, share_min) - limexp(V(side_b1)));
        I(side_b2) <+ gx * tau2 * ddt(V(side_b2)) - gx * (limexp(V(side_b1)) - limexp(V(side_b2)));

        // output current, its compliance and conductance
        xo = V(out, vss) - vc;
        compliance = 1.0 + comp1 * xo + comp2 * xo * xo;
        I(vss, out) <+ gm * compliance * vl * 0.5 * (limexp(V(side_a2)) - limexp(V(side_b2)));
        I(out, vss) <+ go * xo;
        I(out, vss) <+ knee_hi * (limexp(xo / slope_hi) - 1.0 - xo / slope_hi);
        I(out, vss) <+ -knee_lo * (limexp(-xo / slope_lo) - 1.0 + xo / slope_lo);
        I(out, vss) <+ co * ddt(V(out, vss));

        // input wells, their junction capacitance falling with reverse bias
        I(inp, vss) <+ ginp * xp + ddt(cinp * (xp + cinp1 * xp * xp / 2 + cinp2 * xp * xp * xp / 3));
        I(inn, vss) <+ ginn * xn + ddt(cinn * (xn + cinn1 * xn * xn / 2 + cinn2 * xn * xn * xn / 3));

        // output current noise
        I(out, vss) <+ white_noise(white, "white");
        I(out, vss) <+ flicker_noise(flicker, 1.0, "flicker");
    end
endmodule
