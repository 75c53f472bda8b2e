// cal_ctrl: the calibration search of bident-sine (architecture.md, "Calibration (cal_ctrl)").
//
// Steps are counted in tone periods: TONE is divided by 8 in its own domain and the toggle is
// brought into the CLK domain by a two-flop synchroniser; one tick = 8 tone periods.
// A step is SETTLE (1 tick) then MEASURE (1 tick); a step that updates the detector's held
// value (TRACK = 1) adds UPDATE (1 tick, UPD = 1) after MEASURE, so that each MEASURE compares
// against the value frozen from the previous codes and the hold is raised only afterwards.
//   pass 1: CLR; codes 0, 4, .., 60 with TRACK = 1; c1 = the last code that hit.
//   pass 2: CLR; re-take the peak over c1-4 .. c1+4 (SETTLE, UPDATE); TRACK = 0 and scan
//           c1-12 .. c1+12 up; CLR and re-take the peak again the same way; TRACK = 0 and scan
//           c1+12 .. c1-12 down. HIT is cleared through SETTLE (FCLR = 1) and sampled at the end
//           of MEASURE. CODE = mean of the four band edges, rounded to nearest.
//           Each scan holds the value of its own re-take, for 25 steps at most (not 50 across both
//           scans): the two scans see the same droop at mirrored codes, so linear droop of either
//           sign moves their bands' edges oppositely and cancels in the mean, and the held value
//           moves half as far before a scan ends. With one re-take for both scans, an upward creep
//           of 0.2 mV a step left the down scan without a band and CODE fell back to c1, 3 codes off
//           (docs/notes/logic-droop-up-fallback.md). Pass 2 lasts 9 steps of 2 ticks longer.
//   CODE = c1 when pass 2 has no hit or a band edge at 0 or 63; CODE = 27 when pass 1 has no
//   hit, or when 4096 CLK cycles pass without a tone tick (watchdog). DONE rises at the end.
// START: a rising edge is caught by a flop clocked by START itself (so a strobe shorter than a
// CLK period is not lost); its output forces DONE low at once and holds the request until the
// state machine acknowledges it (ACK clears it asynchronously). START is ignored while a
// search runs. The catch flop is held clear while ACK is high (until the cleared request has
// come through its synchroniser, 3 CLK cycles), so DONE rises only once ACK is low: a START
// ignored in a search's last cycles no longer leaves DONE = 1 over a window in which the next
// START, sent on seeing DONE, is lost (logic_tb case start_after_done). DONE rises one CLK
// cycle after the search ends, or after ACK falls. A CAPSEL edge drops DONE and abandons a
// running search (CODE = 27).
// RST_N is asserted asynchronously and released through a two-flop synchroniser.
`timescale 1ns/1ps
`default_nettype none

module cal_ctrl (
    input  wire       clk,     // slow clock, 1 MHz +-10 %
    input  wire       rst_n,   // asynchronous reset, active low
    input  wire       start,   // rising edge starts a search
    input  wire       tone,    // square wave from the slope control
    input  wire       hit,     // detector's latched comparison
    input  wire       capsel,  // capacitor-bank bit (only its edges matter here)
    output reg  [5:0] code,    // DAC code in use
    output wire       done,    // 1 when a search has ended
    output reg        clr,     // detector: set the held value to zero amplitude
    output reg        track,   // detector: 1 compare with (1 + eps), 0 with (1 - delta)
    output reg        fclr,    // detector: clear the HIT latch
    output reg        upd      // detector: raise the held value to the crest
);
    localparam [5:0]  CODE_RESET = 6'd27;
    localparam [11:0] WD_LIMIT   = 12'd4095;

    // ---- reset: asserted at once, released through two flops ----
    reg rst_m, rst_s;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin rst_m <= 1'b0; rst_s <= 1'b0; end
        else        begin rst_m <= 1'b1; rst_s <= rst_m; end

    // ---- tone domain: divide by 8, one toggle per 8 tone periods ----
    reg [2:0] tdiv;
    reg       ttog;
    always @(posedge tone or negedge rst_n)
        if (!rst_n) begin tdiv <= 3'd0; ttog <= 1'b0; end
        else begin
            tdiv <= tdiv + 3'd1;
            if (tdiv == 3'd7) ttog <= ~ttog;
        end

    // ---- START catch flop, cleared by the acknowledge ----
    reg  ack;
    reg  req;
    wire req_clr_n = rst_n & ~ack;
    always @(posedge start or negedge req_clr_n)
        if (!req_clr_n) req <= 1'b0;
        else            req <= 1'b1;

    // ---- synchronisers into the CLK domain ----
    reg [2:0] tog_s;           // two flops, then one for the edge
    reg [1:0] req_s, hit_s;
    reg [2:0] cap_s;
    always @(posedge clk or negedge rst_s)
        if (!rst_s) begin
            tog_s <= 3'b000; req_s <= 2'b00; hit_s <= 2'b00; cap_s <= 3'b000;
        end else begin
            tog_s <= {tog_s[1:0], ttog};
            req_s <= {req_s[0], req};
            hit_s <= {hit_s[0], hit};
            cap_s <= {cap_s[1:0], capsel};
        end
    wire tick     = tog_s[2] ^ tog_s[1];
    wire req_now  = req_s[1];
    wire hit_now  = hit_s[1];
    wire cap_edge = cap_s[2] ^ cap_s[1];

    // ---- state machine ----
    localparam [3:0] S_IDLE = 4'd0,  S_CLR1 = 4'd1,  S_P1S = 4'd2,  S_P1M = 4'd3,
                     S_P1U  = 4'd4,  S_CLR2 = 4'd5,  S_RTS = 4'd6,  S_RTU = 4'd7,
                     S_UPS  = 4'd8,  S_UPM  = 4'd9,  S_DNS = 4'd10, S_DNM = 4'd11,
                     S_FIN  = 4'd12, S_CALC = 4'd13;
    reg  [3:0]  state;
    reg  [1:0]  ccnt;          // CLR length, CLK cycles
    reg  [11:0] wd;            // CLK cycles since the last tick
    reg  [5:0]  c1;
    reg         p1_hit;
    reg  [5:0]  lo_up, hi_up, lo_dn, hi_dn;
    reg         any_up, any_dn;
    reg         rt_dn;         // the re-take in progress is the one before the down scan
    reg         done_r;        // the search has ended
    reg         done_q;        // DONE before the START mask: done_r once ACK is low

    // scan bounds around c1, clamped to 0..63
    wire [6:0] c1_ext = {1'b0, c1};
    wire [5:0] rt_lo  = (c1 < 6'd4)  ? 6'd0  : c1 - 6'd4;
    wire [5:0] rt_hi  = (c1 > 6'd59) ? 6'd63 : c1 + 6'd4;
    wire [5:0] sc_lo  = (c1 < 6'd12) ? 6'd0  : c1 - 6'd12;
    wire [5:0] sc_hi  = (c1_ext + 7'd12 > 7'd63) ? 6'd63 : c1 + 6'd12;
    // mean of the four edges, rounded to nearest (half up)
    wire [7:0] esum  = {2'b00, lo_up} + {2'b00, hi_up} + {2'b00, lo_dn} + {2'b00, hi_dn} + 8'd2;
    wire [5:0] emean = esum[7:2];
    wire band_clipped = (lo_up == 6'd0) | (lo_dn == 6'd0) | (hi_up == 6'd63) | (hi_dn == 6'd63);

    wire busy = (state != S_IDLE) && (state != S_FIN);
    assign done = done_q & ~req;   // a caught START drops DONE at once

    always @(posedge clk or negedge rst_s)
        if (!rst_s) begin
            state <= S_IDLE; code <= CODE_RESET; done_r <= 1'b0; done_q <= 1'b0; ack <= 1'b0;
            clr <= 1'b0; track <= 1'b1; fclr <= 1'b1; upd <= 1'b0;
            ccnt <= 2'd0; wd <= 12'd0; c1 <= CODE_RESET; p1_hit <= 1'b0;
            lo_up <= 6'd0; hi_up <= 6'd0; lo_dn <= 6'd0; hi_dn <= 6'd0;
            any_up <= 1'b0; any_dn <= 1'b0; rt_dn <= 1'b0;
        end else begin
            // acknowledge a request once it is taken: it starts a search (idle or after DONE) or is
            // ignored (a search runs). On a CAPSEL edge it waits a cycle: acknowledged there, a START
            // that lands on the edge (or on the first edge after reset with CAPSEL = 1, since cap_s
            // resets to 0) would be cleared without a search (docs/notes/logic-start-lost-capsel-reset.md)
            if (req_now && !ack && !cap_edge) ack <= 1'b1;
            else if (!req_now)                ack <= 1'b0;
            // watchdog: counts CLK cycles without a tone tick while a search runs
            if (!busy || tick) wd <= 12'd0;
            else if (wd != WD_LIMIT) wd <= wd + 12'd1;
            // DONE follows the end of the search once the catch flop is armed again; it falls with
            // done_r in the same cycle (the two assignments of done_r <= 0 below clear it too)
            done_q <= done_r & ~ack;

            if (cap_edge) begin
                // a mode change: DONE falls; a running search is abandoned at the reset code
                done_r <= 1'b0; done_q <= 1'b0;
                if (busy) begin
                    state <= S_IDLE; code <= CODE_RESET;
                    clr <= 1'b0; track <= 1'b1; fclr <= 1'b1; upd <= 1'b0;
                end
            end else if (busy && wd == WD_LIMIT) begin
                // no tone: end at the reset code
                state <= S_FIN; code <= CODE_RESET; done_r <= 1'b1;
                clr <= 1'b0; track <= 1'b1; fclr <= 1'b1; upd <= 1'b0;
            end else begin
                case (state)
                S_IDLE, S_FIN:
                    if (req_now && !ack) begin
                        done_r <= 1'b0; done_q <= 1'b0; state <= S_CLR1; ccnt <= 2'd0;
                        clr <= 1'b1; fclr <= 1'b1; track <= 1'b1; upd <= 1'b0;
                        code <= 6'd0; p1_hit <= 1'b0;
                    end
                // ---- pass 1 ----
                S_CLR1:
                    if (ccnt == 2'd1) begin clr <= 1'b0; state <= S_P1S; end
                    else ccnt <= ccnt + 2'd1;
                S_P1S:                                   // SETTLE: HIT held clear
                    if (tick) begin fclr <= 1'b0; state <= S_P1M; end
                S_P1M:                                   // MEASURE against the frozen hold
                    if (tick) begin
                        if (hit_now) begin c1 <= code; p1_hit <= 1'b1; end
                        fclr <= 1'b1; upd <= 1'b1; state <= S_P1U;
                    end
                S_P1U:                                   // UPDATE the hold to this crest
                    if (tick) begin
                        upd <= 1'b0;
                        if (code == 6'd60) begin
                            if (p1_hit) begin
                                state <= S_CLR2; ccnt <= 2'd0; clr <= 1'b1; rt_dn <= 1'b0;
                            end else begin
                                state <= S_FIN; code <= CODE_RESET; done_r <= 1'b1;
                            end
                        end else begin
                            code <= code + 6'd4; state <= S_P1S;
                        end
                    end
                // ---- pass 2: re-take the peak around c1 (before each scan) ----
                S_CLR2:
                    if (ccnt == 2'd1) begin
                        clr <= 1'b0; code <= rt_lo; state <= S_RTS;
                    end else ccnt <= ccnt + 2'd1;
                S_RTS:
                    if (tick) begin upd <= 1'b1; state <= S_RTU; end
                S_RTU:
                    if (tick) begin
                        upd <= 1'b0;
                        if (code == rt_hi && !rt_dn) begin
                            track <= 1'b0; code <= sc_lo; any_up <= 1'b0; state <= S_UPS;
                        end else if (code == rt_hi) begin
                            track <= 1'b0; code <= sc_hi; any_dn <= 1'b0; state <= S_DNS;
                        end else begin
                            code <= code + 6'd1; state <= S_RTS;
                        end
                    end
                // ---- pass 2: hold, scan up ----
                S_UPS:
                    if (tick) begin fclr <= 1'b0; state <= S_UPM; end
                S_UPM:
                    if (tick) begin
                        fclr <= 1'b1;
                        if (hit_now) begin
                            if (!any_up) lo_up <= code;
                            hi_up <= code; any_up <= 1'b1;
                        end
                        if (code == sc_hi) begin
                            // clear and re-take the peak, then the down scan from the top
                            state <= S_CLR2; ccnt <= 2'd0; clr <= 1'b1; track <= 1'b1; rt_dn <= 1'b1;
                        end else begin
                            code <= code + 6'd1; state <= S_UPS;
                        end
                    end
                // ---- pass 2: scan down ----
                S_DNS:
                    if (tick) begin fclr <= 1'b0; state <= S_DNM; end
                S_DNM:
                    if (tick) begin
                        fclr <= 1'b1;
                        if (hit_now) begin
                            if (!any_dn) hi_dn <= code;
                            lo_dn <= code; any_dn <= 1'b1;
                        end
                        if (code == sc_lo) state <= S_CALC;
                        else begin
                            code <= code - 6'd1; state <= S_DNS;
                        end
                    end
                S_CALC: begin                            // edges are registered now
                    if (!any_up || !any_dn || band_clipped) code <= c1;
                    else code <= emean;
                    track <= 1'b1; done_r <= 1'b1; state <= S_FIN;
                end
                default: state <= S_IDLE;
                endcase
            end
        end
endmodule

`default_nettype wire
