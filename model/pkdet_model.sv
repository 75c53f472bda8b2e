// pkdet_model: real-number model of `pkdet`, the differential peak detector
// (architecture.md, blocks table, and the header of rtl/cal_ctrl.sv).
//
// held: the largest crest of the differential output since CLR, raised only while TRACK = 1
//       and UPD = 1 (so each MEASURE compares against the value frozen from earlier codes);
//       CLR sets it to zero amplitude. Between raises it moves by the droop, of either sign
//       (leakage; mV per us, positive = upward creep), and never below zero.
// HIT:  set when the output exceeds the held value scaled by a ratio, and latched until
//       FCLR or CLR (both clear it at once and keep it clear while high):
//         TRACK = 1: v > held (1 + eps + off)       TRACK = 0: v > held (1 - delta + off)
//       off = offset_of_delta * delta, the comparison's offset as a ratio of the held value
//       (the transistor detector makes delta and its offset ratios of the held value by MIM
//       capacitance, docs/notes/pkdet-ratio-by-capacitance.md).
//       The compare is made on every model step while UPD = 0.
// Left out: the crest follower's own time constant (the held value takes the output's crest
// within the UPDATE tick), the soft maximum of the input pair, noise, HIT's delay.
`timescale 1ns/1ps

module pkdet_model (
    input  wire smp,        // step strobe from osc_model
    input  real vin,        // V, differential output of the filter
    input  wire clr,
    input  wire track,
    input  wire fclr,
    input  wire upd,
    output reg  hit
);
    `include "model_params.svh"

    real delta, eps, off, droop;
    initial begin
        delta = model_param("pkdet_delta");
        eps   = model_param("pkdet_eps");
        off   = model_param("pkdet_offset_of_delta") * delta;
        droop = model_param("pkdet_droop_mv_per_us") * 1e-3 / 1e-6;   // V/s
    end

    real held = 0.0, t_prev = 0.0, h, thr;
    initial hit = 1'b0;
    always @(posedge clr or posedge fclr) hit <= 1'b0;
    always @(smp) begin
        h = ($realtime - t_prev) * 1e-9;
        t_prev = $realtime;
        if (clr) held = 0.0;
        else begin
            held = held + droop * h;
            if (held < 0.0) held = 0.0;
            if (track && upd && vin > held) held = vin;
        end
        if (clr || fclr) hit = 1'b0;
        else if (!upd) begin
            thr = track ? held * (1.0 + eps + off) : held * (1.0 - delta + off);
            if (vin > thr) hit = 1'b1;
        end
    end
endmodule
