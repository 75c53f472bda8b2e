// osc_model: real-number model of `osc` (vi_conv + scc + capbank + osc_cm), architecture.md eq. (1).
//
//   f_osc = kf * I_TUN / (2 I_B R1 C_o)                                                  (1)
// kf is the measured factor (comparator delay, translinear error, parasitics): it is taken
// from two schematic points of the parameter file and interpolated linearly in I_TUN (the
// slope of f against I_TUN is not constant). CAPSEL = 1 makes C_o x10, so f_osc / 10.
// Outputs: the differential triangle VCP - VCN of peak dV (eq. 6: dV = V_H - V_L; measured at
// the two points, linear in I_TUN between them), TONE (the
// square wave, high on the rising ramp), and the step strobe SMP: the model is integrated at
// a fixed step of 1/STEPS of the tone period, and the filter and detector step on SMP.
// Left out: the comparator's overshoot (it is inside the measured kf and amplitude), start-up
// (the tone starts on its first step after RST_N rises), jitter, the CM loop, supply.
`timescale 1ns/1ps

module osc_model #(parameter integer STEPS = 128) (
    input  wire rst_n,       // low: VCP precharged to V_L, VCN to V_H (triangle at -dV), TONE low
    input  wire capsel,      // 1: C_o x10
    input  wire run,         // bench control: 0 stops the oscillator where it is (a stalled tone)
    input  real itun_ua,     // tuning current, uA
    output real f_osc,       // Hz, eq. (1) (also while stopped: the filter's f0 follows it)
    output real vtri,        // V, differential triangle VCP - VCN
    output reg  tone,
    output reg  smp          // toggles once a step
);
    `include "model_params.svh"

    real i_b, r1, c_o, dv1, dv2, dv, i1, f1, i2, f2, kf1, kf2;
    initial begin
        i_b = model_param("osc_ib_ua") * 1e-6;     // I_B, one IREF mirror
        r1  = model_param("osc_r1_kohm") * 1e3;    // R1, res_high_po
        c_o = model_param("osc_co_pf") * 1e-12;    // C_o per side with its parasitics
        i1  = model_param("osc_itun_1_ua");  f1 = model_param("osc_f_1_khz") * 1e3;
        i2  = model_param("osc_itun_2_ua");  f2 = model_param("osc_f_2_khz") * 1e3;
        dv1 = model_param("osc_dv_1_v");     dv2 = model_param("osc_dv_2_v");   // V_H - V_L
        if (i1 == i2) $fatal(1, "osc_model: the two I_TUN points are equal");
        // kf at each measured point: the measured f over the ideal one of (1)
        kf1 = f1 / (i1 * 1e-6 / (2.0 * i_b * r1 * c_o));
        kf2 = f2 / (i2 * 1e-6 / (2.0 * i_b * r1 * c_o));
    end

    // eq. (1) with kf interpolated linearly in I_TUN between the two points
    function automatic real fosc_of(input real i_ua, input bit cs);
        real kf;
        begin
            kf = kf1 + (kf2 - kf1) * (i_ua - i1) / (i2 - i1);
            fosc_of = kf * i_ua * 1e-6 / (2.0 * i_b * r1 * c_o) / (cs ? 10.0 : 1.0);
        end
    endfunction

    real ph = 0.0;       // phase in cycles, 0 .. 1: 0 .. 0.5 rising ramp (TONE high)
    real h_ns, frac;
    initial begin tone = 0; smp = 0; vtri = 0.0; f_osc = 0.0; end
    always begin
        #0.001;                                  // after time 0, when the parameters are read
        forever begin
            f_osc = fosc_of(itun_ua, capsel);
            if (f_osc <= 0.0) $fatal(1, "osc_model: f_osc = %g Hz at I_TUN = %g uA", f_osc, itun_ua);
            dv = dv1 + (dv2 - dv1) * (itun_ua - i1) / (i2 - i1);
            h_ns = 1e9 / (f_osc * STEPS);
            #(h_ns);
            if (!rst_n) ph = 0.0;
            else if (run) ph = ph + f_osc * h_ns * 1e-9;
            if (ph >= 1.0) ph = ph - $floor(ph);
            frac = ph;
            // differential triangle: -dV at phase 0 (the reset precharge), +dV at 0.5
            vtri = (frac < 0.5) ? dv * (4.0 * frac - 1.0) : dv * (3.0 - 4.0 * frac);
            tone = rst_n && (frac < 0.5);
            smp  = ~smp;
        end
    end
endmodule
