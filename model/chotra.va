// Chotra small-signal regulator, fitted per corner by the model bench (python3 -m model.bench)
`include "disciplines.vams"
`include "constants.vams"

module chotra_reg(vin, vout, fbo, fbi, refin, gnd);
    inout vin, vout, fbo, fbi, refin, gnd;
    electrical vin, vout, fbo, fbi, refin, gnd;
    electrical vref, ripple, vrc, fa, fb, lag, gate, damp;

    parameter real ncen = 1 from [0:1];

    // reference: white and flicker noise (V^2/Hz, V^2 at 1 Hz), ripple from VIN
    parameter real ref_white = 0 from [0:inf);
    parameter real ref_flicker = 0 from [0:inf);
    parameter real psr0 = 0;
    parameter real psr1 = 0;
    parameter real tau_ref = 1e-9 from (0:inf);

    // RC copy of the reference
    parameter real g_rc = 62.5e-9 from (0:inf);
    parameter real c_rc = 31e-12;
    parameter real c_rcx = 0.2e-12;
    parameter real c_rcin = 0;

    // DU1, DU2, and the amplifier's own noise as a current at FA (A^2/Hz, A^2 at 1 Hz)
    parameter real gm1 = 150e-6;
    parameter real gm2 = 150e-6;
    parameter real c_in1 = 0.2e-12;
    parameter real c_fbx = 0.2e-12;
    parameter real c_fbin = 0;
    parameter real amp_white = 0 from [0:inf);
    parameter real amp_flicker = 0 from [0:inf);

    // folding nodes, cascode and PMOS mirror
    parameter real g_fa = 400e-6;
    parameter real c_fa = 1e-12;
    parameter real g_sink_in = 0;
    parameter real g_fb = 400e-6;
    parameter real c_fb = 1e-12;
    parameter real c_inb = 0;
    parameter real gm_ca = 400e-6;
    parameter real gds_ca = 1e-6;
    parameter real a_mir = 400e-6;
    parameter real tau_mirror = 1e-9 from (0:inf);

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

    analog begin
        // reference, with (psr0 + s psr1) / (1 + s tau_ref) of VIN on it
        I(ripple, gnd) <+ V(ripple, gnd) - psr0 * V(vin, gnd);
        I(ripple, gnd) <+ ddt(tau_ref * V(ripple, gnd) - psr1 * V(vin, gnd));
        V(vref, gnd) <+ V(refin, gnd) + V(ripple, gnd)
            + white_noise(ref_white, "ref_white") + flicker_noise(ref_flicker, 1, "ref_flicker");

        // RC copy, with the resistor's thermal noise
        I(vref, vrc) <+ g_rc * V(vref, vrc) + white_noise(4 * `P_K * $temperature * g_rc, "rc_thermal");
        I(vrc, gnd) <+ ddt(c_rc * V(vrc, gnd));

        // each pair's common source follows its inputs, so its gates couple to VREF and VIN
        I(vref, vrc) <+ ddt(c_rcx * V(vref, vrc));
        I(vin, vrc) <+ ddt(c_rcin * V(vin, vrc));
        I(vref, fbi) <+ ddt(c_fbx * V(vref, fbi));
        I(vin, fbi) <+ ddt(c_fbin * V(vin, fbi));

        // DU1 and DU2 sink gm times their input difference from the folding nodes
        I(fa, gnd) <+ gm1 * (V(vref, gnd) - V(fbi, gnd));
        I(fb, gnd) <+ ncen * gm2 * (V(vref, gnd) - V(vrc, gnd));
        I(fbi, gnd) <+ ddt(c_in1 * V(fbi, gnd));
        I(fa, gnd) <+ white_noise(amp_white, "amp_white") + flicker_noise(amp_flicker, 1, "amp_flicker");

        // folding nodes
        I(fa, gnd) <+ g_fa * V(fa, gnd) + ddt(c_fa * V(fa, gnd)) + g_sink_in * V(vin, gnd);
        I(fb, gnd) <+ g_fb * V(fb, gnd) + ddt(c_fb * V(fb, gnd)) + g_sink_in * V(vin, gnd);
        I(vin, fb) <+ ddt(c_inb * V(vin, fb));

        // cascode from GATE into FA; FB's current reaches GATE through the mirror's lag
        I(gate, fa) <+ -gm_ca * V(fa, gnd) + gds_ca * V(gate, fa);
        I(lag, gnd) <+ V(lag, gnd) - V(fb, gnd) + ddt(tau_mirror * V(lag, gnd));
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
