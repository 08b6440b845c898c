// Chotra small-signal regulator, fitted per corner by the model bench (python3 -m model.bench)
`include "disciplines.vams"
`include "constants.vams"

// One second-order section of a ripple, (b0 + b1 s) / (1 + a1 s + a2 s^2) of u, on the internal
// nodes x and dx (dx = s sqrt(a2) x)
`define SECTION(u, x, dx, a1, a2) \
    I(x, gnd) <+ V(x, gnd) + (a1) / sqrt(a2) * V(dx, gnd) + ddt(sqrt(a2) * V(dx, gnd)) - (u); \
    I(dx, gnd) <+ V(dx, gnd) - ddt(sqrt(a2) * V(x, gnd));
`define SECTION_OUT(x, dx, b0, b1, a2) ((b0) * V(x, gnd) + (b1) / sqrt(a2) * V(dx, gnd))

module chotra_reg(vin, vout, fbo, fbi, refin, refout, gnd);
    inout vin, vout, fbo, fbi, refin, refout, gnd;
    electrical vin, vout, fbo, fbi, refin, refout, gnd;
    electrical vref, vbp, vrc, fa, fb, lag, gate, damp, ncb, nbs;
    electrical ref1, dref1, ref2, dref2, ref3, dref3, bp1, dbp1, bp2, dbp2, bp3, dbp3;
    electrical loop, dloop, share, rest, own;

    parameter real ncen = 1 from [0:1];

    // ripple from VIN on the reference and on VBP minus VIN: a constant and three sections (a2 > 0)
    parameter real psr_d = 0;
    parameter real psr1_b0 = 0;
    parameter real psr1_b1 = 0;
    parameter real psr1_a1 = 1e-6 from [0:inf);
    parameter real psr1_a2 = 1e-12 from (0:inf);
    parameter real psr2_b0 = 0;
    parameter real psr2_b1 = 0;
    parameter real psr2_a1 = 1e-6 from [0:inf);
    parameter real psr2_a2 = 1e-12 from (0:inf);
    parameter real psr3_b0 = 0;
    parameter real psr3_b1 = 0;
    parameter real psr3_a1 = 1e-6 from [0:inf);
    parameter real psr3_a2 = 1e-12 from (0:inf);
    parameter real bpr_d = 0;
    parameter real bpr1_b0 = 0;
    parameter real bpr1_b1 = 0;
    parameter real bpr1_a1 = 1e-6 from [0:inf);
    parameter real bpr1_a2 = 1e-12 from (0:inf);
    parameter real bpr2_b0 = 0;
    parameter real bpr2_b1 = 0;
    parameter real bpr2_a1 = 1e-6 from [0:inf);
    parameter real bpr2_a2 = 1e-12 from (0:inf);
    parameter real bpr3_b0 = 0;
    parameter real bpr3_b1 = 0;
    parameter real bpr3_a1 = 1e-6 from [0:inf);
    parameter real bpr3_a2 = 1e-12 from (0:inf);

    // bandgap noise: its loop's noise (V^2/Hz, V^2 at 1 Hz) reaches VREF through a second-order
    // low-pass and VBP through share_k (1 + s tau_zero) / (1 + s tau_bp) more; the reference's
    // own floor and VBP's own noise (through the same pole tau_bp) are apart
    parameter real ref_white = 0 from [0:inf);
    parameter real ref_flicker = 0 from [0:inf);
    parameter real tau_loop = 1e-9 from [0:inf);
    parameter real q_loop = 0.7 from (0:inf);
    parameter real ref_floor = 0 from [0:inf);
    parameter real tau_floor = 1e-9 from [0:inf);
    parameter real share_k = 0;
    parameter real tau_zero = 0;
    parameter real bp_white = 0 from [0:inf);
    parameter real bp_flicker = 0 from [0:inf);
    parameter real tau_bp = 1e-9 from [0:inf);

    // RC copy of the reference
    parameter real g_rc = 62.5e-9 from (0:inf);
    parameter real c_rc = 31e-12;
    parameter real c_rcx = 0.2e-12;
    parameter real c_rcin = 0;
    parameter real c_rcbp = 0;

    // DU1, DU2 and their tails, and the amplifier's own noise as a current at FA (A^2/Hz, A^2 at 1 Hz)
    parameter real gm1 = 150e-6;
    parameter real gm2 = 150e-6;
    parameter real c_in1 = 0.2e-12;
    parameter real c_fbx = 0.2e-12;
    parameter real c_fbin = 0;
    parameter real c_fbbp = 0;
    parameter real c_tail = 0;
    parameter real amp_white = 0 from [0:inf);
    parameter real amp_flicker = 0 from [0:inf);

    // folding nodes, their sinks, the cascodes' gate line and the PMOS mirror
    parameter real g_fa = 400e-6;
    parameter real c_fa = 1e-12;
    parameter real g_sink_in = 0;
    parameter real g_fa_in = 0;
    parameter real g_nb = 0;
    parameter real tau_nb = 1e-9 from [0:inf);
    parameter real g_fb = 400e-6;
    parameter real c_fb = 1e-12;
    parameter real c_inb = 0;
    parameter real k_nc_in = 0;
    parameter real k_nc_bp = 0;
    parameter real tau_nc = 1e-9 from [0:inf);
    parameter real gm_ca = 400e-6;
    parameter real gds_ca = 1e-6;
    parameter real a_mir = 400e-6;
    parameter real tau_mirror = 1e-9 from [0:inf);

    // GATE and its damping network, pass device
    parameter real g_up = 1e-6;
    parameter real c_gate = 0.3e-12;
    parameter real c_gs = 0.5e-12;
    parameter real c_damp = 2e-12 from (0:inf);
    parameter real tau_damp = 8e-9 from (0:inf);
    parameter real gm_pass = 2e-3;
    parameter real gds_pass = 1e-4;
    parameter real c_gd = 0.2e-12;

    // compensation, line feedforward, divider and load
    parameter real c_c = 4e-12;
    parameter real c_x = 1.6e-12;
    parameter real g_div_up = 16.7e-6;
    parameter real c_ff = 1e-12;
    parameter real g_div_low = 16.7e-6;
    parameter real c_fbo = 50e-15;
    parameter real c_load = 200e-12;
    parameter real g_load = 1e-6;

    real nc;

    analog begin
        // ripple on the reference and on VBP
        `SECTION(V(vin, gnd), ref1, dref1, psr1_a1, psr1_a2)
        `SECTION(V(vin, gnd), ref2, dref2, psr2_a1, psr2_a2)
        `SECTION(V(vin, gnd), ref3, dref3, psr3_a1, psr3_a2)
        `SECTION(V(vin, gnd), bp1, dbp1, bpr1_a1, bpr1_a2)
        `SECTION(V(vin, gnd), bp2, dbp2, bpr2_a1, bpr2_a2)
        `SECTION(V(vin, gnd), bp3, dbp3, bpr3_a1, bpr3_a2)

        // bandgap noise
        // Each noise source stands in a statement of its own, the loop's flicker before its white:
        // with the white one first, OpenVAF left it out of the .noise results.
        I(loop, gnd) <+ V(loop, gnd) + V(dloop, gnd) / q_loop + ddt(tau_loop * V(dloop, gnd));
        I(loop, gnd) <+ flicker_noise(ref_flicker, 1, "ref_flicker");
        I(loop, gnd) <+ white_noise(ref_white, "ref_white");
        I(dloop, gnd) <+ V(dloop, gnd) - ddt(tau_loop * V(loop, gnd));
        I(share, gnd) <+ V(share, gnd) + ddt(tau_bp * V(share, gnd))
            - share_k * (V(loop, gnd) + ddt(tau_zero * V(loop, gnd)));
        I(rest, gnd) <+ V(rest, gnd) + ddt(tau_floor * V(rest, gnd));
        I(rest, gnd) <+ white_noise(ref_floor, "ref_floor");
        I(own, gnd) <+ V(own, gnd) + ddt(tau_bp * V(own, gnd));
        I(own, gnd) <+ white_noise(bp_white, "bp_white");
        I(own, gnd) <+ flicker_noise(bp_flicker, 1, "bp_flicker");

        V(vref, gnd) <+ V(refin, gnd) + V(loop, gnd) + V(rest, gnd)
            + psr_d * V(vin, gnd) + `SECTION_OUT(ref1, dref1, psr1_b0, psr1_b1, psr1_a2)
            + `SECTION_OUT(ref2, dref2, psr2_b0, psr2_b1, psr2_a2) + `SECTION_OUT(ref3, dref3, psr3_b0, psr3_b1, psr3_a2);
        V(refout, gnd) <+ V(vref, gnd);
        V(vbp, gnd) <+ V(vin, gnd) + V(share, gnd) + V(own, gnd)
            + bpr_d * V(vin, gnd) + `SECTION_OUT(bp1, dbp1, bpr1_b0, bpr1_b1, bpr1_a2)
            + `SECTION_OUT(bp2, dbp2, bpr2_b0, bpr2_b1, bpr2_a2) + `SECTION_OUT(bp3, dbp3, bpr3_b0, bpr3_b1, bpr3_a2);

        // RC copy, with the resistor's thermal noise
        I(vref, vrc) <+ g_rc * V(vref, vrc);
        I(vref, vrc) <+ white_noise(4 * `P_K * $temperature * g_rc, "rc_thermal");
        I(vrc, gnd) <+ ddt(c_rc * V(vrc, gnd));

        // each pair's common source follows its inputs and its tail, so its gates couple to VREF, VIN and VBP
        I(vref, vrc) <+ ddt(c_rcx * V(vref, vrc));
        I(vin, vrc) <+ ddt(c_rcin * V(vin, vrc));
        I(vrc, gnd) <+ ncen * ddt(c_rcbp * V(vbp, vin));
        I(vref, fbi) <+ ddt(c_fbx * V(vref, fbi));
        I(vin, fbi) <+ ddt(c_fbin * V(vin, fbi));
        I(fbi, gnd) <+ ddt(c_fbbp * V(vbp, vin));

        // DU1 and DU2 sink gm times their input difference from the folding nodes
        I(fa, gnd) <+ gm1 * (V(vref, gnd) - V(fbi, gnd));
        I(fb, gnd) <+ ncen * gm2 * (V(vref, gnd) - V(vrc, gnd));
        I(fbi, gnd) <+ ddt(c_in1 * V(fbi, gnd));
        I(fa, gnd) <+ white_noise(amp_white, "amp_white");
        I(fa, gnd) <+ flicker_noise(amp_flicker, 1, "amp_flicker");

        // the tails' common mode, which each pair's NMOS mirror cancels but for its lag
        I(fa, gnd) <+ ddt(c_tail * V(vbp, vin));
        I(fb, gnd) <+ ncen * ddt(c_tail * V(vbp, vin));

        // folding nodes, with both sinks on one gate line from VBP
        I(nbs, gnd) <+ V(nbs, gnd) - V(vbp, vin) + ddt(tau_nb * V(nbs, gnd));
        I(fa, gnd) <+ g_fa * V(fa, gnd) + ddt(c_fa * V(fa, gnd)) + (g_sink_in + g_fa_in) * V(vin, gnd)
            + g_nb * V(nbs, gnd);
        I(fb, gnd) <+ ddt(c_fb * V(fb, gnd)) + g_sink_in * V(vin, gnd) + g_nb * V(nbs, gnd);
        I(vin, fb) <+ ddt(c_inb * V(vin, fb));

        // cascodes' gate line, then the cascode from GATE into FA and FB's cascode current
        // mirrored into GATE after the mirror's lag
        I(ncb, gnd) <+ V(ncb, gnd) - k_nc_bp * V(vbp, vin) + ddt(tau_nc * V(ncb, gnd));
        nc = k_nc_in * V(vin, gnd) + V(ncb, gnd);
        I(gate, fa) <+ gm_ca * (nc - V(fa, gnd)) + gds_ca * V(gate, fa);
        I(fb, gnd) <+ g_fb * (V(fb, gnd) - nc);
        I(lag, gnd) <+ V(lag, gnd) - (V(fb, gnd) - nc) + ddt(tau_mirror * V(lag, gnd));
        I(gate, gnd) <+ a_mir * V(lag, gnd);

        // GATE, with 2 pF to VIN behind the damping resistor (tau_damp / c_damp)
        I(gate, vin) <+ g_up * V(gate, vin) + ddt(c_gs * V(gate, vin));
        I(gate, gnd) <+ ddt(c_gate * V(gate, gnd));
        I(gate, damp) <+ c_damp / tau_damp * V(gate, damp);
        I(damp, vin) <+ ddt(c_damp * V(damp, vin));

        // pass device
        I(vin, vout) <+ gm_pass * V(vin, gate) + gds_pass * V(vin, vout);
        I(gate, vout) <+ ddt(c_gd * V(gate, vout));

        // Cc and the line feedforward into FA
        I(vout, fa) <+ ddt(c_c * V(vout, fa));
        I(vin, fa) <+ ddt(c_x * V(vin, fa));

        // divider and load
        I(vout, fbo) <+ g_div_up * V(vout, fbo) + ddt(c_ff * V(vout, fbo));
        I(fbo, gnd) <+ g_div_low * V(fbo, gnd) + ddt(c_fbo * V(fbo, gnd));
        I(vout, gnd) <+ g_load * V(vout, gnd) + ddt(c_load * V(vout, gnd));
    end
endmodule
