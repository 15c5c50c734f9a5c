// I/Q downconversion mixer, behavioural model
//
// The defaults leave the model dead, so a parameter that the fit did not pass
// shows as no gain. The Q LO is made with ddt and is in quadrature at f_lo
// alone, since OpenVAF runs only continuous-time functions correctly.

`include "constants.vams"
`include "disciplines.vams"

module iqmixer_va(vdd, vss, rf_p, rf_n, lo_p, lo_n, i_p, i_n, q_p, q_n);
    inout vdd, vss, rf_p, rf_n, lo_p, lo_n, i_p, i_n, q_p, q_n;
    electrical vdd, vss, rf_p, rf_n, lo_p, lo_n, i_p, i_n, q_p, q_n;

    // RF input, each pin to vss
    parameter real r_in = 1e12 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    // transconductor, differential drain current of one path
    parameter real gm1 = 0;
    parameter real gm3 = 0;
    // LO input across the pins, and the LO frequency that the quadrature holds at
    parameter real r_lo = 1e12 from (0:inf);
    parameter real c_lo = 0 from [0:inf);
    parameter real f_lo = 2.44e9 from (0:inf);
    // LO at the quad bases per volt across the LO pins, and Q's phase against I
    parameter real k_i = 0;
    parameter real k_q = 0;
    parameter real phase_q = 90;
    // switching: tanh(v_b / v_s), falling as 1 / (1 + (v_b / v_c)^2)
    // The fall stands for the transconductors' loss as a larger LO swings
    // the quad emitters, their drains, further.
    parameter real v_s = 0.052 from (0:inf);
    parameter real v_c = 1e3 from (0:inf);
    // share of the switched RF current that reaches the loads, each path
    parameter real alpha_i = 0;
    parameter real alpha_q = 0;
    // DC collector current at each output, and differential offset current
    parameter real i_dc_i = 0;
    parameter real i_dc_q = 0;
    parameter real i_os_i = 0;
    parameter real i_os_q = 0;
    // loads at each output
    parameter real r_li = 1e12 from (0:inf);
    parameter real r_lq = 1e12 from (0:inf);
    parameter real c_li = 0 from [0:inf);
    parameter real c_lq = 0 from [0:inf);
    // supply current besides the loads (reference, mirrors)
    parameter real i_rest = 0;
    // output noise current across each pair: white and 1/f^ef
    parameter real s_white_i = 0 from [0:inf);
    parameter real s_white_q = 0 from [0:inf);
    parameter real k_flicker_i = 0 from [0:inf);
    parameter real k_flicker_q = 0 from [0:inf);
    parameter real ef = 1 from (0:3);

    real v_rf, i_rf, v_lo, w_lo, ph_q, v_bi, v_bq, s_i, s_q, sw_i, sw_q;

    analog begin
        // RF pins
        I(rf_p, vss) <+ V(rf_p, vss) / r_in + c_in * ddt(V(rf_p, vss));
        I(rf_n, vss) <+ V(rf_n, vss) / r_in + c_in * ddt(V(rf_n, vss));

        // transconductor
        v_rf = V(rf_p, rf_n);
        i_rf = gm1 * v_rf + gm3 * v_rf * v_rf * v_rf;

        // LO pins and the LO at the bases of each quad
        v_lo = V(lo_p, lo_n);
        I(lo_p, lo_n) <+ v_lo / r_lo + c_lo * ddt(v_lo);
        w_lo = 2 * `M_PI * f_lo;
        ph_q = phase_q * `M_PI / 180;
        v_bi = k_i * v_lo;
        v_bq = k_q * (cos(ph_q) * v_lo + sin(ph_q) * ddt(v_lo) / w_lo);

        // switching quads
        s_i = tanh(v_bi / v_s) / (1 + (v_bi / v_c) * (v_bi / v_c));
        s_q = tanh(v_bq / v_s) / (1 + (v_bq / v_c) * (v_bq / v_c));
        sw_i = 0.5 * (alpha_i * s_i * i_rf + i_os_i);
        sw_q = 0.5 * (alpha_q * s_q * i_rf + i_os_q);

        // collectors
        I(i_p, vss) <+ i_dc_i + sw_i;
        I(i_n, vss) <+ i_dc_i - sw_i;
        I(q_p, vss) <+ i_dc_q + sw_q;
        I(q_n, vss) <+ i_dc_q - sw_q;

        // loads
        I(vdd, i_p) <+ V(vdd, i_p) / r_li;
        I(vdd, i_n) <+ V(vdd, i_n) / r_li;
        I(vdd, q_p) <+ V(vdd, q_p) / r_lq;
        I(vdd, q_n) <+ V(vdd, q_n) / r_lq;
        I(i_p, vss) <+ c_li * ddt(V(i_p, vss));
        I(i_n, vss) <+ c_li * ddt(V(i_n, vss));
        I(q_p, vss) <+ c_lq * ddt(V(q_p, vss));
        I(q_n, vss) <+ c_lq * ddt(V(q_n, vss));

        // reference and mirrors
        I(vdd, vss) <+ i_rest;

        // output noise
        I(i_p, i_n) <+ white_noise(s_white_i, "white_i");
        I(i_p, i_n) <+ flicker_noise(k_flicker_i, ef, "flicker_i");
        I(q_p, q_n) <+ white_noise(s_white_q, "white_q");
        I(q_p, q_n) <+ flicker_noise(k_flicker_q, ef, "flicker_q");
    end
endmodule
