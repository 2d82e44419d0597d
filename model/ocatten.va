// ----------------------------------------------------------------------------
// ocatten.va  behavioural model of the transmit channel
// ----------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Every filter runs in time normalised to 1/(2 pi 1 GHz), so a coefficient
// of 1 is a pole or zero at 1 GHz. Each bit section is
// (b0 + b1 s + b2 s^2) / (1 + a1 s + a2 s^2) * (1 + z s) / (1 + p s) on
// three internal nodes, and its output is blended with its input by that
// bit's control. Only ddt and
// internal nodes are used, because OpenVAF compiles the event functions
// (cross, timer, transition, idtmod, absdelay) into wrong results.

module ocatten(rfin, rfout, att5, att4, att3, att2, att1, att0, bias_en, vdd, vss);
    inout rfin, rfout, att5, att4, att3, att2, att1, att0, bias_en, vdd, vss;
    electrical rfin, rfout, att5, att4, att3, att2, att1, att0, bias_en, vdd, vss;

    // reference path nodes
    electrical hp, lp1, lp2, ap;

    // bit section nodes
    electrical z0, w0, q0, z1, w1, q1, z2, w2, q2, z3, w3, q3, z4, w4, q4, z5, w5, q5;

    // wake-up node
    electrical wake;

    // ------------------------------------------------------------ reference path
    parameter real g_ref = -1.0;
    parameter real hp_tau = 1.0e3 from (0:inf);
    parameter real lp_b1 = 0.0;
    parameter real lp_a1 = 0.1 from (0:inf);
    parameter real lp_a2 = 0.0 from [0:inf);
    parameter real ap_tau = 0.0 from [0:inf);

    // ------------------------------------------------------------ bit sections
    parameter real bit0_b0 = 1.0;
    parameter real bit0_b1 = 0.0;
    parameter real bit0_b2 = 0.0;
    parameter real bit0_a1 = 0.1 from (0:inf);
    parameter real bit0_a2 = 0.01 from (0:inf);
    parameter real bit0_z = 0.0;
    parameter real bit0_p = 0.1 from (0:inf);
    parameter real bit1_b0 = 1.0;
    parameter real bit1_b1 = 0.0;
    parameter real bit1_b2 = 0.0;
    parameter real bit1_a1 = 0.1 from (0:inf);
    parameter real bit1_a2 = 0.01 from (0:inf);
    parameter real bit1_z = 0.0;
    parameter real bit1_p = 0.1 from (0:inf);
    parameter real bit2_b0 = 1.0;
    parameter real bit2_b1 = 0.0;
    parameter real bit2_b2 = 0.0;
    parameter real bit2_a1 = 0.1 from (0:inf);
    parameter real bit2_a2 = 0.01 from (0:inf);
    parameter real bit2_z = 0.0;
    parameter real bit2_p = 0.1 from (0:inf);
    parameter real bit3_b0 = 1.0;
    parameter real bit3_b1 = 0.0;
    parameter real bit3_b2 = 0.0;
    parameter real bit3_a1 = 0.1 from (0:inf);
    parameter real bit3_a2 = 0.01 from (0:inf);
    parameter real bit3_z = 0.0;
    parameter real bit3_p = 0.1 from (0:inf);
    parameter real bit4_b0 = 1.0;
    parameter real bit4_b1 = 0.0;
    parameter real bit4_b2 = 0.0;
    parameter real bit4_a1 = 0.1 from (0:inf);
    parameter real bit4_a2 = 0.01 from (0:inf);
    parameter real bit4_z = 0.0;
    parameter real bit4_p = 0.1 from (0:inf);
    parameter real bit5_b0 = 1.0;
    parameter real bit5_b1 = 0.0;
    parameter real bit5_b2 = 0.0;
    parameter real bit5_a1 = 0.1 from (0:inf);
    parameter real bit5_a2 = 0.01 from (0:inf);
    parameter real bit5_z = 0.0;
    parameter real bit5_p = 0.1 from (0:inf);

    // ------------------------------------------------------------ output and wake-up
    parameter real vsat = 1.0 from (0:inf);
    parameter real tau_wake = 30.0e-9 from (0:inf);

    localparam real tn = 1.0 / (2.0 * `M_PI * 1.0e9);
    localparam real r0 = 50.0;
    localparam real vblend = 0.05;

    real vin, half, hpo, lpo, mix, sect, u, vout;

    analog begin
        vin = V(rfin, vss);
        half = 0.5 * V(vdd, vss);

        // 50 Ohm input
        I(rfin, vss) <+ vin / r0;

        // coupling high-pass
        I(hp) <+ ddt(hp_tau * tn * V(hp)) + V(hp) - vin;
        hpo = vin - V(hp);

        // low-pass with one zero, gain g_ref
        I(lp1) <+ ddt(tn * V(lp1)) - V(lp2);
        I(lp2) <+ ddt(lp_a2 * tn * V(lp2)) + V(lp1) + lp_a1 * V(lp2) - g_ref * hpo;
        lpo = V(lp1) + lp_b1 * V(lp2);

        // first-order all-pass
        I(ap) <+ ddt(ap_tau * tn * V(ap)) + V(ap) - lpo;
        u = 2.0 * V(ap) - lpo;

        // 8 dB bit
        I(z4) <+ ddt(tn * V(z4)) - V(w4);
        I(w4) <+ ddt(bit4_a2 * tn * V(w4)) + V(z4) + bit4_a1 * V(w4) - u;
        sect = bit4_b0 * V(z4) + bit4_b1 * V(w4)
               + bit4_b2 * (u - V(z4) - bit4_a1 * V(w4)) / bit4_a2;
        I(q4) <+ ddt(bit4_p * tn * V(q4)) + V(q4) - sect;
        sect = V(q4) + bit4_z / bit4_p * (sect - V(q4));
        mix = 0.5 * (1.0 + tanh((V(att4, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // 2 dB bit
        I(z2) <+ ddt(tn * V(z2)) - V(w2);
        I(w2) <+ ddt(bit2_a2 * tn * V(w2)) + V(z2) + bit2_a1 * V(w2) - u;
        sect = bit2_b0 * V(z2) + bit2_b1 * V(w2)
               + bit2_b2 * (u - V(z2) - bit2_a1 * V(w2)) / bit2_a2;
        I(q2) <+ ddt(bit2_p * tn * V(q2)) + V(q2) - sect;
        sect = V(q2) + bit2_z / bit2_p * (sect - V(q2));
        mix = 0.5 * (1.0 + tanh((V(att2, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // 16 dB bit
        I(z5) <+ ddt(tn * V(z5)) - V(w5);
        I(w5) <+ ddt(bit5_a2 * tn * V(w5)) + V(z5) + bit5_a1 * V(w5) - u;
        sect = bit5_b0 * V(z5) + bit5_b1 * V(w5)
               + bit5_b2 * (u - V(z5) - bit5_a1 * V(w5)) / bit5_a2;
        I(q5) <+ ddt(bit5_p * tn * V(q5)) + V(q5) - sect;
        sect = V(q5) + bit5_z / bit5_p * (sect - V(q5));
        mix = 0.5 * (1.0 + tanh((V(att5, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // 4 dB bit
        I(z3) <+ ddt(tn * V(z3)) - V(w3);
        I(w3) <+ ddt(bit3_a2 * tn * V(w3)) + V(z3) + bit3_a1 * V(w3) - u;
        sect = bit3_b0 * V(z3) + bit3_b1 * V(w3)
               + bit3_b2 * (u - V(z3) - bit3_a1 * V(w3)) / bit3_a2;
        I(q3) <+ ddt(bit3_p * tn * V(q3)) + V(q3) - sect;
        sect = V(q3) + bit3_z / bit3_p * (sect - V(q3));
        mix = 0.5 * (1.0 + tanh((V(att3, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // 1 dB bit
        I(z1) <+ ddt(tn * V(z1)) - V(w1);
        I(w1) <+ ddt(bit1_a2 * tn * V(w1)) + V(z1) + bit1_a1 * V(w1) - u;
        sect = bit1_b0 * V(z1) + bit1_b1 * V(w1)
               + bit1_b2 * (u - V(z1) - bit1_a1 * V(w1)) / bit1_a2;
        I(q1) <+ ddt(bit1_p * tn * V(q1)) + V(q1) - sect;
        sect = V(q1) + bit1_z / bit1_p * (sect - V(q1));
        mix = 0.5 * (1.0 + tanh((V(att1, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // 0.5 dB bit
        I(z0) <+ ddt(tn * V(z0)) - V(w0);
        I(w0) <+ ddt(bit0_a2 * tn * V(w0)) + V(z0) + bit0_a1 * V(w0) - u;
        sect = bit0_b0 * V(z0) + bit0_b1 * V(w0)
               + bit0_b2 * (u - V(z0) - bit0_a1 * V(w0)) / bit0_a2;
        I(q0) <+ ddt(bit0_p * tn * V(q0)) + V(q0) - sect;
        sect = V(q0) + bit0_z / bit0_p * (sect - V(q0));
        mix = 0.5 * (1.0 + tanh((V(att0, vss) - half) / vblend));
        u = u + mix * (sect - u);

        // bias start-up
        I(wake) <+ ddt(tau_wake * V(wake)) + V(wake)
                   - 0.5 * (1.0 + tanh((V(bias_en, vss) - half) / vblend));

        // compression and 50 Ohm output
        vout = vsat * tanh(u * V(wake) / vsat);
        I(rfout, vss) <+ (V(rfout, vss) - 2.0 * vout) / r0;
    end
endmodule
