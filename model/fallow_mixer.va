// Behavioural model of the fallow-mixer macro, for system and block-fit runs

`include "constants.vams"
`include "disciplines.vams"

module fallow_mixer(ifp, ifn, rfp, rfn, lop, lon, vss);
    inout ifp, ifn, rfp, rfn, lop, lon, vss;
    electrical ifp, ifn, rfp, rfn, lop, lon, vss;
    electrical lo, ifd, csa, csb, trim;

    // transconductor
    parameter real k_rf = 0.9 from [0:inf);
    parameter real gm = 13e-3 from [0:inf);
    parameter real g2 = 0;
    parameter real g3 = 0;

    // transconductor drain node and quad pair on each side
    parameter real iq = 0.16e-3 from (0:inf);
    parameter real quad_k = 6.5e-3 from (0:inf);
    parameter real quad_vk = 0.038 from (0:inf);
    parameter real g_o = 0.36e-3 from [0:inf);
    parameter real c_cs = 0.19e-12 from [0:inf);

    // common-mode loop
    parameter real loop_bw = 3e6 from (0:inf);

    // LO stage and quad switching
    parameter real k_lo = 0.9 from [0:inf);
    parameter real lo_gain = 1.9 from (0:inf);
    parameter real lo_sat = 0.45 from (0:inf);
    parameter real lo_pole = 3.4e9 from (0:inf);
    parameter real vsw = 0.1 from (0:inf);

    // IF load and follower
    parameter real r_if = 2.07e3 from (0:inf);
    parameter real if_pole = 250e6 from (0:inf);
    parameter real a_f = 0.85;
    parameter real v_out = 0.55;
    parameter real r_out = 1 from (0:inf);

    parameter real r_in = 1e6 from (0:inf);

    real vg, va, vb, i_a, i_b, z0, z_a, z_b, l_a, l_b, q_a, q_b;
    real u, lim, tau_lo, s, i_p, i_n, i_d, tau_if, tau_loop, bleed;

    analog begin
        // input resistance
        I(rfp, rfn) <+ V(rfp, rfn) / r_in;
        I(rfp, vss) <+ V(rfp, vss) / r_in;
        I(rfn, vss) <+ V(rfn, vss) / r_in;
        I(lop, lon) <+ V(lop, lon) / r_in;
        I(lop, vss) <+ V(lop, vss) / r_in;
        I(lon, vss) <+ V(lon, vss) / r_in;

        // RF at the gates
        vg = k_rf * V(rfp, rfn);
        va = vg / 2;
        vb = -vg / 2;

        // cubic transconductor
        i_a = gm * va + g2 * va * va + g3 * va * va * va;
        i_b = gm * vb + g2 * vb * vb + g3 * vb * vb * vb;

        // quad pair current against its source, zero only at cut-off, so it is a floor that the
        // RF current cannot swing below; z0 puts the rest current at iq with the node at zero
        z0 = ln(exp(sqrt(iq / quad_k) / (2 * quad_vk)) - 1);
        z_a = z0 - V(csa) / (2 * quad_vk);
        z_b = z0 - V(csb) / (2 * quad_vk);
        // Above 30 the logarithm equals its argument to 1e-13, and exp() would overflow further up.
        if (z_a > 30)
            l_a = z_a;
        else
            l_a = ln(1 + exp(z_a));
        if (z_b > 30)
            l_b = z_b;
        else
            l_b = ln(1 + exp(z_b));
        q_a = quad_k * pow(2 * quad_vk * l_a, 2);
        q_b = quad_k * pow(2 * quad_vk * l_b, 2);

        // drain node of each side, its voltage from rest; the RF current divides between the
        // quad, the output conductance and the capacitance there (the share at cs)
        bleed = V(trim) / 1e3;
        I(csa) <+ g_o * V(csa) - q_a + iq - bleed + i_a;
        I(csa) <+ ddt(c_cs * V(csa));
        I(csb) <+ g_o * V(csb) - q_b + iq - bleed + i_b;
        I(csb) <+ ddt(c_cs * V(csb));

        // common-mode loop, an integrator that trims the bleed of both sides to hold the mean quad
        // current at iq; the trim node carries the extra bleed at 1 V per mA
        tau_loop = 1 / (2 * `M_PI * loop_bw);
        I(trim) <+ ddt(tau_loop * V(trim)) - 1e3 * ((q_a + q_b) / 2 - iq);

        // LO stage and its pole
        u = k_lo * V(lop, lon);
        lim = lo_sat * tanh(lo_gain * u / lo_sat);
        tau_lo = 1 / (2 * `M_PI * lo_pole);
        I(lo) <+ V(lo) - lim;
        I(lo) <+ ddt(tau_lo * V(lo));

        // commutation
        // Pair B has its drains crossed.
        s = tanh(V(lo) / vsw);
        i_p = q_a * (1 + s) / 2 + q_b * (1 - s) / 2;
        i_n = q_a * (1 - s) / 2 + q_b * (1 + s) / 2;
        i_d = i_p - i_n;

        // IF load and its pole
        tau_if = 1 / (2 * `M_PI * if_pole);
        I(ifd) <+ V(ifd) + r_if * i_d;
        I(ifd) <+ ddt(tau_if * V(ifd));

        // follower
        I(ifp, vss) <+ (V(ifp, vss) - (v_out + a_f * V(ifd) / 2)) / r_out;
        I(ifn, vss) <+ (V(ifn, vss) - (v_out - a_f * V(ifd) / 2)) / r_out;
    end
endmodule
