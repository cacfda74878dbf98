// Small-signal model of the Abalune translinear second-generation current conveyors.

`include "constants.vams"
`include "disciplines.vams"

// CCCII+ (cccii_p, and negres with Y and Z on one node), at a bias of iss:
//   Rx  = n_ut (1 + sqrt(1 + 4 iss / i_spec)) / (2 iss)     EKV gm of the X followers
//   i_x = (v_y - v_x) / Rx
//   i_z = gain i_x / (1 + s / wp)                           out of Z, one mirror pole
//   gain, wp, Rz and Cy follow power laws of iss / iss_ref; Cz is fixed
module cccii_plus(y, x, z, ref);
    inout y, x, z, ref;
    electrical y, x, z, ref, mirror;

    (* type="instance" *) parameter real iss = 8u from (0:inf);
    parameter real iss_ref = 8u from (0:inf);
    parameter real n_ut = 16m from (0:inf);
    parameter real i_spec = 1.6u from (0:inf);
    parameter real gain_ref = 1.0;
    parameter real gain_exp = 0.0;
    parameter real fp_ref = 100M from (0:inf);
    parameter real fp_exp = 0.5;
    parameter real rz_ref = 1M from (0:inf);
    parameter real rz_exp = -0.7;
    parameter real cz = 0.0 from [0:inf);
    parameter real cy_ref = 0.0 from [0:inf);
    parameter real cy_exp = 0.0;

    real ratio, rx, gain, wp, rz, cy;

    analog begin
        ratio = iss / iss_ref;
        rx = n_ut * (1 + sqrt(1 + 4 * iss / i_spec)) / (2 * iss);
        gain = gain_ref * pow(ratio, gain_exp);
        wp = `M_TWO_PI * fp_ref * pow(ratio, fp_exp);
        rz = rz_ref * pow(ratio, rz_exp);
        cy = cy_ref * pow(ratio, cy_exp);

        // Y and X
        I(y, ref) <+ cy * ddt(V(y, ref));
        I(x) <+ (V(x) - V(y)) / rx;

        // output-mirror pole: V(mirror) is i_x rx behind the pole
        I(mirror) <+ V(mirror) - V(y, x);
        I(mirror) <+ ddt(V(mirror)) / wp;

        // Z
        I(z) <+ -gain * V(mirror) / rx;
        I(z, ref) <+ V(z, ref) / rz + cz * ddt(V(z, ref));
    end
endmodule

// CCCII- with two outputs (cccii_n): ZA sinks i_x and ZB half of it, each behind its own
// cross mirror, so each has its own gain, pole, Rz and Cz
module cccii_minus(y, x, za, zb, ref);
    inout y, x, za, zb, ref;
    electrical y, x, za, zb, ref, mirror_a, mirror_b;

    (* type="instance" *) parameter real iss = 8u from (0:inf);
    parameter real iss_ref = 8u from (0:inf);
    parameter real n_ut = 16m from (0:inf);
    parameter real i_spec = 1.6u from (0:inf);
    parameter real cy_ref = 0.0 from [0:inf);
    parameter real cy_exp = 0.0;
    parameter real gain_a_ref = 1.0;
    parameter real gain_a_exp = 0.0;
    parameter real fp_a_ref = 100M from (0:inf);
    parameter real fp_a_exp = 0.5;
    parameter real rz_a_ref = 1M from (0:inf);
    parameter real rz_a_exp = -0.7;
    parameter real cz_a = 0.0 from [0:inf);
    parameter real gain_b_ref = 0.5;
    parameter real gain_b_exp = 0.0;
    parameter real fp_b_ref = 100M from (0:inf);
    parameter real fp_b_exp = 0.5;
    parameter real rz_b_ref = 2M from (0:inf);
    parameter real rz_b_exp = -0.7;
    parameter real cz_b = 0.0 from [0:inf);

    real ratio, rx, cy, gain_a, wp_a, rz_a, gain_b, wp_b, rz_b;

    analog begin
        ratio = iss / iss_ref;
        rx = n_ut * (1 + sqrt(1 + 4 * iss / i_spec)) / (2 * iss);
        cy = cy_ref * pow(ratio, cy_exp);
        gain_a = gain_a_ref * pow(ratio, gain_a_exp);
        wp_a = `M_TWO_PI * fp_a_ref * pow(ratio, fp_a_exp);
        rz_a = rz_a_ref * pow(ratio, rz_a_exp);
        gain_b = gain_b_ref * pow(ratio, gain_b_exp);
        wp_b = `M_TWO_PI * fp_b_ref * pow(ratio, fp_b_exp);
        rz_b = rz_b_ref * pow(ratio, rz_b_exp);

        // Y and X
        I(y, ref) <+ cy * ddt(V(y, ref));
        I(x) <+ (V(x) - V(y)) / rx;

        // mirror poles
        I(mirror_a) <+ V(mirror_a) - V(y, x);
        I(mirror_a) <+ ddt(V(mirror_a)) / wp_a;
        I(mirror_b) <+ V(mirror_b) - V(y, x);
        I(mirror_b) <+ ddt(V(mirror_b)) / wp_b;

        // ZA and ZB sink their share of i_x
        I(za) <+ gain_a * V(mirror_a) / rx;
        I(za, ref) <+ V(za, ref) / rz_a + cz_a * ddt(V(za, ref));
        I(zb) <+ gain_b * V(mirror_b) / rx;
        I(zb, ref) <+ V(zb, ref) / rz_b + cz_b * ddt(V(zb, ref));
    end
endmodule
