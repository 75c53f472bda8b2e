// filter_model: real-number model of `filter` (dac6 + three Tow-Thomas biquads + pin load),
// architecture.md eq. (2) .. (6), with its figures measured per corner and seed.
//
// Each biquad as its state equations (half circuit; v on C1, the band-pass output, w on C2):
//   C1 dv/dt = Gm1 u - Gm2 v - Gm3 w,   C2 dw/dt = Gm4 v,   Gm3 = Gm4 = Gm
// written with w0 = Gm / sqrt(C1 C2), Q = sqrt(C1 / C2) and g = Gm1 / Gm2 (eq. 3):
//   dv/dt = -(w0/Q) v - w0 w + g (w0/Q) u,   dw/dt = w0 v
// so that v/u = g (w0/Q) s / (s^2 + (w0/Q) s + w0^2), H(f0) = g. They are integrated by the
// trapezoidal rule at the oscillator's fixed step (1/STEPS of the tone period, SMP), with u
// taken at both ends of the step; the rule's frequency warping is (w0 h)^2 / 12, 0.02 % at
// 128 steps a period.
//
// Tuning, eq. (2), (4), (5): every OTA's bias is the DAC's output I_C(code) = I_C(0) + W(code),
//   W(code) = sum over the bits b_i of the bit's current w_i        (the DAC's bit currents)
// and f0 rises with I_C. The bench measures, at two tuning currents I_TUN,j (the oscillator's
// two points), the bit currents w_j,i and the transistor AC centre f0_j(c) at a few anchor
// codes c (with the pin load); between anchors f0 is a straight line in W, so the DAC's steps
// (a carry's DNL) show in f0 as they do in I_C, and the curvature of f0 against I_C (the OTA's
// 2/gm beside R_S) is held by the anchors. f0 scales with f_osc between the points: the
// ratio f0_j(c) / f_osc,j is interpolated linearly in I_TUN (CAPSEL scales f_osc and f0 alike):
//   f0(code) = f_osc * rho(code, I_TUN),  rho_j(code) = f0_j(code) / f_osc,j
// Gain and Q: biquads 2 and 3 have g = 1 (Gm1 = Gm2 by design); biquad 1 carries the chain's
// measured peak gain G_j(c) (the AC's peak of |OUTP - OUTN| over the input, the pin load
// included), given at the same anchors and a straight line in W between them like f0 (the
// gain rises with the code: +1.2 dB from code 0 to 63 at 1 MHz, tt); every biquad has the
// one Q_j that gives the measured chain's width at 95 % of its
// peak (three equal biquads: (1 + Q^2 u^2)^3 = 1/0.95^2, u = f/f0 - f0/f), measured at the
// reference code. G and Q are interpolated linearly in I_TUN between the two points.
// Left out: the OTAs' own distortion and clipping, CMFB, noise, offsets, a spread of f0 and Q
// between the three biquads (one f0 and one Q hold the chain's), settling of the bias after a
// code change, and any change of f0 with the code other than through W.
`timescale 1ns/1ps

module filter_model (
    input  wire       smp,       // step strobe from osc_model
    input  real       vin,       // V, differential triangle
    input  real       f_osc,     // Hz, from osc_model (CAPSEL included)
    input  real       itun_ua,
    input  wire [5:0] code,
    output real       vout,      // V, differential output at OUTP - OUTN
    output real       f0         // Hz, at the present code
);
    `include "model_params.svh"

    localparam real PI = 3.14159265358979;
    // per tuning point j = 1, 2: I_TUN, f_osc, bit currents, anchors (code, W, f0 / f_osc)
    real    it [1:2], fo [1:2], qq [1:2];
    real    w  [1:2][0:5];
    integer na [1:2];
    real    aw [1:2][0:63], ar [1:2][0:63], ag [1:2][0:63];

    function automatic real wdac(input integer j, input integer c);   // W(code), uA
        integer b;
        begin
            wdac = 0.0;
            for (b = 0; b < 6; b = b + 1) if (c[b]) wdac = wdac + w[j][b];
        end
    endfunction

    integer j, c, b, k, m;
    real    t;
    initial begin
        for (j = 1; j <= 2; j = j + 1) begin
            it[j]   = model_param($sformatf("osc_itun_%0d_ua", j));
            fo[j]   = model_param($sformatf("osc_f_%0d_khz", j)) * 1e3;
            qq[j]   = model_param($sformatf("flt_q_%0d", j));
            for (b = 0; b < 6; b = b + 1)
                w[j][b] = model_param($sformatf("dac_%0d_b%0d_ua", j, b));
            na[j] = 0;
            for (c = 0; c < 64; c = c + 1)
                if (model_has($sformatf("f0_%0d_c%0d_khz", j, c))) begin
                    aw[j][na[j]] = wdac(j, c);
                    ar[j][na[j]] = model_param($sformatf("f0_%0d_c%0d_khz", j, c)) * 1e3 / fo[j];
                    ag[j][na[j]] = model_param($sformatf("gain_%0d_c%0d", j, c));
                    na[j] = na[j] + 1;
                end
            if (na[j] < 2) $fatal(1, "filter_model: fewer than two f0 anchors at point %0d", j);
            // anchors in order of W (insertion sort); two anchors at one W is a garbled table
            for (k = 1; k < na[j]; k = k + 1)
                for (m = k; m > 0 && aw[j][m - 1] > aw[j][m]; m = m - 1) begin
                    t = aw[j][m]; aw[j][m] = aw[j][m - 1]; aw[j][m - 1] = t;
                    t = ar[j][m]; ar[j][m] = ar[j][m - 1]; ar[j][m - 1] = t;
                    t = ag[j][m]; ag[j][m] = ag[j][m - 1]; ag[j][m - 1] = t;
                end
            for (k = 1; k < na[j]; k = k + 1)
                if (aw[j][k] <= aw[j][k - 1])
                    $fatal(1, "filter_model: two f0 anchors at one DAC current at point %0d", j);
        end
        if (it[1] == it[2]) $fatal(1, "filter_model: two equal I_TUN points");
    end

    // at point j, a straight line in W between the nearest anchors (the end segments extended):
    // rho_j(code) = f0 / f_osc (what = 0) and the chain's peak gain G_j(code) (what = 1)
    function automatic real anchor_at(input integer j, input integer cd, input integer what);
        real x, y0, y1;
        integer s;
        begin
            x = wdac(j, cd);
            s = 0;
            while (s < na[j] - 2 && x > aw[j][s + 1]) s = s + 1;
            y0 = what ? ag[j][s] : ar[j][s];
            y1 = what ? ag[j][s + 1] : ar[j][s + 1];
            anchor_at = y0 + (y1 - y0) * (x - aw[j][s]) / (aw[j][s + 1] - aw[j][s]);
        end
    endfunction
    function automatic real rho_at(input integer j, input integer cd);
        rho_at = anchor_at(j, cd, 0);
    endfunction
    function automatic real lin(input real y1, input real y2, input real i_ua);
        lin = y1 + (y2 - y1) * (i_ua - it[1]) / (it[2] - it[1]);
    endfunction
    function automatic real f0_of(input integer cd, input real fosc, input real i_ua);
        f0_of = fosc * lin(rho_at(1, cd), rho_at(2, cd), i_ua);
    endfunction
    // the model's reference code: the code whose f0 is nearest f_osc
    function automatic integer ref_code(input real fosc, input real i_ua);
        integer cd, best;
        real e, eb;
        begin
            best = 0; eb = 1e30;
            for (cd = 0; cd < 64; cd = cd + 1) begin
                e = f0_of(cd, fosc, i_ua) - fosc; if (e < 0) e = -e;
                if (e < eb) begin eb = e; best = cd; end
            end
            ref_code = best;
        end
    endfunction

    // one trapezoidal step of a biquad; x = {v, w}, u0/u1 the input at the step's ends
    task automatic bq_step(inout real v, inout real wq, input real u0, input real u1,
                           input real fz, input real q, input real g, input real h);
        real wn, a, bb, m11, r1, r2, det;
        begin
            wn  = 2.0 * PI * fz;
            a   = wn / q;               // w0/Q
            bb  = g * wn / q;           // g w0/Q
            m11 = 1.0 + a * h / 2.0;
            r1  = (1.0 - a * h / 2.0) * v - (wn * h / 2.0) * wq + bb * h * (u0 + u1) / 2.0;
            r2  = (wn * h / 2.0) * v + wq;
            det = m11 + (wn * h / 2.0) * (wn * h / 2.0);
            v   = (r1 - (wn * h / 2.0) * r2) / det;
            wq  = (m11 * r2 + (wn * h / 2.0) * r1) / det;
        end
    endtask

    real v1 = 0.0, w1 = 0.0, v2 = 0.0, w2 = 0.0, v3 = 0.0, w3 = 0.0;
    real u_prev = 0.0, t_prev = 0.0, h, v1p, v2p, g1, q;
    initial begin vout = 0.0; f0 = 0.0; end
    // f0, G and Q are worked out again only when the code, I_TUN or f_osc has changed
    integer c_last = -1;
    real    i_last = -1.0, fo_last = -1.0;
    always @(smp) begin
        h  = ($realtime - t_prev) * 1e-9;
        t_prev = $realtime;
        if (code !== c_last[5:0] || c_last < 0 || itun_ua != i_last || f_osc != fo_last) begin
            f0 = f0_of(code, f_osc, itun_ua);
            g1 = lin(anchor_at(1, code, 1), anchor_at(2, code, 1), itun_ua);
            q  = lin(qq[1], qq[2], itun_ua);
            c_last = code; i_last = itun_ua; fo_last = f_osc;
        end
        v1p = v1; v2p = v2;
        bq_step(v1, w1, u_prev, vin, f0, q, g1, h);           // biquad 1 (ota_in), the chain's gain
        bq_step(v2, w2, v1p, v1, f0, q, 1.0, h);              // biquad 2
        bq_step(v3, w3, v2p, v2, f0, q, 1.0, h);              // biquad 3 with the pin load
        u_prev = vin;
        vout = v3;
    end
endmodule
