// filter_model: real-number model of `filter` (dac6 + three Tow-Thomas biquads + pin load),
// architecture.md eq. (3) .. (6).
//
// Each biquad as its state equations (half circuit; v on C1, the band-pass output, w on C2):
//   C1 dv/dt = Gm1 u - Gm2 v - Gm3 w,   C2 dw/dt = Gm4 v,   Gm3 = Gm4 = Gm
// written with w0 = Gm / sqrt(C1 C2), Q = sqrt(C1 / C2) = sqrt(2) and g = Gm1 / Gm2 (eq. 3):
//   dv/dt = -(w0/Q) v - w0 w + g (w0/Q) u,   dw/dt = w0 v
// so that v/u = g (w0/Q) s / (s^2 + (w0/Q) s + w0^2), H(f0) = g. They are integrated by the
// trapezoidal rule at the oscillator's fixed step (1/STEPS of the tone period, SMP), with u
// taken at both ends of the step; the rule's frequency warping is (w0 h)^2 / 12, 0.02 % at
// 128 steps a period.
// Tuning: every OTA's I_C = a k I_TUN (eq. 2), k = 0.7 + 0.7 code/63 (eq. 4), so by (5)
//   f0(code) = r0 * k(code) * f_osc
// with r0 = f0(27) / f_osc, the measured tracking ratio, interpolated linearly in I_TUN
// between two chain points of the parameter file (CAPSEL scales f_osc and f0 alike).
// Gain: biquads 2 and 3 g = 1 (Gm1 = Gm2); biquad 1's g1 (~0.34 by design, eq. 6) is set so
// that the chain's amplitude at the reference code equals the measured one at that I_TUN:
//   A = (8/pi^2) dV g1 g2 g3 (eq. 6)  ->  g1 = A / ((8/pi^2) dV g2 g3 g_load)
// Pin load (0.5 pF per side, in biquad 3's C1): biquad 3's f0 x load_f0_factor and gain
// x load_gain. The chain figures of the file already carry the load.
// Left out: the OTAs' own distortion and clipping, CMFB, noise, DAC DNL and mismatch (every
// code lies on the law (4)), Q spread, offsets, settling of the bias after a code change.
`timescale 1ns/1ps

module filter_model (
    input  wire       smp,       // step strobe from osc_model
    input  real       vin,       // V, differential triangle
    input  real       f_osc,     // Hz, from osc_model (CAPSEL included)
    input  real       itun_ua,
    input  wire [5:0] code,
    output real       vout,      // V, differential output at OUTP - OUTN
    output real       f0         // Hz, biquads 1 and 2 at the present code
);
    `include "model_params.svh"

    localparam real PI = 3.14159265358979;
    real q, dv, g2, g3, lf0, lg, ri1, r01, ri2, r02, ai1, a1, ai2, a2;
    initial begin
        q   = model_param("bq_q");                 // sqrt(C1/C2), eq. (3)
        dv  = model_param("osc_dv_v");
        g2  = model_param("bq2_gain");
        g3  = model_param("bq3_gain");
        lf0 = model_param("load_f0_factor");
        lg  = model_param("load_gain");
        ri1 = model_param("f0_itun_1_ua");  r01 = model_param("f0_ratio_1");
        ri2 = model_param("f0_itun_2_ua");  r02 = model_param("f0_ratio_2");
        ai1 = model_param("amp_itun_1_ua"); a1  = model_param("amp_1_mv") * 1e-3;
        ai2 = model_param("amp_itun_2_ua"); a2  = model_param("amp_2_mv") * 1e-3;
        if (ri1 == ri2 || ai1 == ai2) $fatal(1, "filter_model: two equal I_TUN points");
    end

    function automatic real kdac(input integer c);       // eq. (4)
        kdac = 0.7 + 0.7 * c / 63.0;
    endfunction
    function automatic real r0_of(input real i_ua);       // eq. (5) at code 27, measured
        r0_of = r01 + (r02 - r01) * (i_ua - ri1) / (ri2 - ri1);
    endfunction
    function automatic real f0_of(input integer c, input real fo, input real i_ua);
        f0_of = r0_of(i_ua) * kdac(c) * fo;
    endfunction
    function automatic real g1_of(input real i_ua);       // eq. (6) solved for g1
        real a;
        begin
            a = a1 + (a2 - a1) * (i_ua - ai1) / (ai2 - ai1);
            g1_of = a / ((8.0 / (PI * PI)) * dv * g2 * g3 * lg);
        end
    endfunction
    // the reference code: the code whose f0 is nearest f_osc
    function automatic integer ref_code(input real fo, input real i_ua);
        integer c, best;
        real e, eb;
        begin
            best = 0; eb = 1e30;
            for (c = 0; c < 64; c = c + 1) begin
                e = f0_of(c, fo, i_ua) - fo; if (e < 0) e = -e;
                if (e < eb) begin eb = e; best = c; end
            end
            ref_code = best;
        end
    endfunction

    // one trapezoidal step of a biquad; x = {v, w}, u0/u1 the input at the step's ends
    task automatic bq_step(inout real v, inout real w, input real u0, input real u1,
                           input real fz, input real g, input real h);
        real wn, a, b, m11, r1, r2, det;
        begin
            wn  = 2.0 * PI * fz;
            a   = wn / q;               // w0/Q
            b   = g * wn / q;           // g w0/Q
            m11 = 1.0 + a * h / 2.0;
            r1  = (1.0 - a * h / 2.0) * v - (wn * h / 2.0) * w + b * h * (u0 + u1) / 2.0;
            r2  = (wn * h / 2.0) * v + w;
            det = m11 + (wn * h / 2.0) * (wn * h / 2.0);
            v   = (r1 - (wn * h / 2.0) * r2) / det;
            w   = (m11 * r2 + (wn * h / 2.0) * r1) / det;
        end
    endtask

    real v1 = 0.0, w1 = 0.0, v2 = 0.0, w2 = 0.0, v3 = 0.0, w3 = 0.0;
    real u_prev = 0.0, t_prev = 0.0, h, v1p, v2p, g1;
    initial begin vout = 0.0; f0 = 0.0; end
    always @(smp) begin
        h  = ($realtime - t_prev) * 1e-9;
        t_prev = $realtime;
        f0 = f0_of(code, f_osc, itun_ua);
        g1 = g1_of(itun_ua);
        v1p = v1; v2p = v2;
        bq_step(v1, w1, u_prev, vin, f0, g1, h);              // biquad 1 (ota_in, g1)
        bq_step(v2, w2, v1p, v1, f0, g2, h);                  // biquad 2
        bq_step(v3, w3, v2p, v2, f0 * lf0, g3 * lg, h);       // biquad 3 with the pin load
        u_prev = vin;
        vout = v3;
    end
endmodule
