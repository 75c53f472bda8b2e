// tb_cal_ctrl: self-checking Icarus bench of cal_ctrl around a behavioural stand-in of the
// analog chain (not the product's model): amplitude against code is three synchronously tuned
// biquads (Q = sqrt 2) detuned by the DAC law k = 0.7 + 0.7 code/63 (architecture.md eq. 3, 4);
// the detector holds the largest amplitude since CLR (raised only while UPD = 1) and its HIT
// latch sets when amp > held (1 + eps) with TRACK = 1, amp > held (1 - delta) with TRACK = 0,
// while UPD = 0 and FCLR = 0. Checks:
//   search ends within one code of the peak, for peaks near 0, mid-range and near 63;
//   a 200 ns START strobe between CLK edges starts a search and drops DONE at once;
//   a CAPSEL edge drops DONE, and one in mid-search abandons it;  a stopped tone ends in CODE = 27 (watchdog);
//   a 10 kHz tone still completes;  no hit in pass 2 falls back to c1;
//   the held value creeping up or down 0.2 mV per step (design review R8's figure): within one
//   code, with a band in both scans; in every search, each hold (TRACK = 0) lasts at most one
//   scan, 25 steps of 16 tone periods, and the detector is cleared between the two scans.
// Prints failures = N and exits non-zero when N > 0.
`timescale 1ns/1ps

module tb_cal_ctrl;
    reg clk = 0, rst_n = 0, start = 0, tone = 0, capsel = 0;
    wire hit;
    wire [5:0] code;
    wire done, clr, track, fclr, upd;

    cal_ctrl dut (.clk(clk), .rst_n(rst_n), .start(start), .tone(tone), .hit(hit),
                  .capsel(capsel), .code(code), .done(done), .clr(clr), .track(track),
                  .fclr(fclr), .upd(upd));

    // ---- clocks ----
    always #500 clk = ~clk;                       // 1 MHz
    real tone_half = 500.0;                       // ns; 1 MHz tone
    reg  tone_run = 1;
    always begin
        #(tone_half);
        if (tone_run) tone = ~tone;
    end

    // ---- behavioural stand-in of filter and detector ----
    real peak = 27.0;          // code at which f0 equals the tone
    real eps = 0.01, delta = 0.05;
    real held = 0.0;
    reg  hit_l = 0;
    reg  no_p2_hit = 0;        // stand-in fault: the detector never hits with TRACK = 0
    real droop = 0.0;          // V per tone period added to a non-zero held value (leakage)
    assign hit = hit_l;
    always @(posedge tone) if (!clr && held > 0.0) held = held + droop;

    function real kdac(input real c);
        kdac = 0.7 + 0.7 * c / 63.0;
    endfunction
    function real amp(input integer c);
        real x, d, h;
        begin
            x = kdac(peak) / kdac(c);              // tone over f0
            d = 2.0 * (x - 1.0 / x) * (x - 1.0 / x);   // Q^2 (x - 1/x)^2, Q^2 = 2
            h = 1.0 / $sqrt(1.0 + d);
            amp = 0.1 * h * h * h;                 // 100 mV at the peak
        end
    endfunction

    // the detector acts on every tone edge and on control changes
    always @(tone or clr or upd or fclr or track or code) begin
        if (clr) held = 0.0;
        else if (upd && amp(code) > held) held = amp(code);
        if (fclr) hit_l = 0;
        else if (!upd && !clr) begin
            if (track && amp(code) > held * (1.0 + eps)) hit_l = 1;
            if (!track && !no_p2_hit && amp(code) > held * (1.0 - delta)) hit_l = 1;
        end
    end

    // ---- the hold: tone periods in each run of TRACK = 0, and CLR pulses while it is 1 ----
    integer hold_len = 0, hold_max = 0, holds = 0, clr_between = 0, holds_no_clr = 0;
    reg     clr_seen = 1;
    always @(posedge tone) if (!track) hold_len = hold_len + 1;
    always @(negedge track) begin
        holds = holds + 1;
        if (!clr_seen) holds_no_clr = holds_no_clr + 1;   // a hold not preceded by a CLR
        clr_seen = 0;
    end
    always @(posedge track) begin
        if (hold_len > hold_max) hold_max = hold_len;
        hold_len = 0;
    end
    always @(posedge clr) clr_seen = 1;

    // ---- checking ----
    integer failures = 0;
    task check(input bit ok, input [8*64-1:0] what);
        if (!ok) begin failures = failures + 1; $display("FAIL: %0s (t = %0t)", what, $time); end
        else $display("ok:   %0s", what);
    endtask

    task pulse_start(input real width_ns);
        begin
            @(posedge clk); #300;                  // between CLK edges
            start = 1; #(width_ns); start = 0;
        end
    endtask

    task wait_done(input real timeout_ns, output bit ok);
        real t0;
        begin
            t0 = $realtime; ok = 0;
            while (!done && ($realtime - t0) < timeout_ns) #1000;
            ok = done;
        end
    endtask

    integer ref_code, err;
    bit ok;
    real peaks [0:5];
    integer i;

    initial begin
        peaks[0] = 27.0; peaks[1] = 8.4; peaks[2] = 44.6; peaks[3] = 56.0; peaks[4] = 3.0; peaks[5] = 61.0;
        #3200 rst_n = 1;
        #5000;

        // 1. peaks at several positions, 1 MHz tone
        for (i = 0; i < 6; i = i + 1) begin
            peak = peaks[i];
            pulse_start(200.0);
            wait_done(3.0e6, ok);
            ref_code = $rtoi(peak + 0.5);
            err = code - ref_code;
            if (err < 0) err = -err;
            $display("peak %0.1f: code %0d (reference %0d)", peak, code, ref_code);
            check(ok && err <= 1, "search ends within one code of the peak");
        end

        // 2. a 200 ns START strobe between CLK edges drops DONE at once and starts a search
        peak = 27.0;
        check(done == 1, "DONE high before the strobe");
        @(posedge clk); #300;
        start = 1; #20;
        check(done == 0, "DONE low 20 ns after the START edge");
        #180 start = 0;
        repeat (8) @(posedge clk);
        check(dut.state != 0 && dut.state != 12, "the 200 ns strobe started a search");
        wait_done(3.0e6, ok);
        check(ok, "that search completes");

        // 3. a CAPSEL edge drops DONE
        check(done == 1, "DONE high before the CAPSEL edge");
        #300 capsel = 1;
        repeat (4) @(posedge clk);
        #1;
        check(done == 0, "DONE low within 4 CLK cycles of a CAPSEL edge");
        capsel = 0;
        repeat (4) @(posedge clk);

        // 3b. a CAPSEL edge in mid-search abandons the search: DONE stays low, CODE = 27
        peak = 40.0;
        pulse_start(200.0);
        repeat (60) @(posedge clk);
        check(dut.state != 0 && dut.state != 12, "a search runs before the mid-search CAPSEL edge");
        #300 capsel = 1;
        repeat (4) @(posedge clk);
        #1;
        check(done == 0 && dut.state == 0 && code == 27, "mid-search CAPSEL edge: search abandoned, DONE low, CODE = 27");
        repeat (50) @(posedge clk);
        check(done == 0, "DONE still low 50 CLK cycles after the abandoned search");
        capsel = 0;
        repeat (4) @(posedge clk);

        // 4. a stopped tone ends in CODE = 27 by the watchdog
        peak = 40.0;
        pulse_start(200.0);
        repeat (200) @(posedge clk);
        tone_run = 0;
        wait_done(6.0e6, ok);
        check(ok && code == 27, "stopped tone: DONE with CODE = 27 by the watchdog");
        tone_run = 1;

        // 5. a 10 kHz tone still completes
        tone_half = 50000.0;
        peak = 33.0;
        pulse_start(200.0);
        wait_done(200.0e6, ok);
        err = code - 33; if (err < 0) err = -err;
        $display("10 kHz tone: code %0d", code);
        check(ok && err <= 1, "10 kHz tone: search completes within one code");
        tone_half = 500.0;

        // 6. no hit in pass 2: CODE = c1 (pass 1's last hit, a multiple of 4)
        peak = 30.0; no_p2_hit = 1;
        pulse_start(200.0);
        wait_done(3.0e6, ok);
        check(ok && code == dut.c1 && code[1:0] == 2'b00, "no hit in pass 2: CODE = c1");
        no_p2_hit = 0;

        // 7. the held value creeping 0.2 mV per step (16 tone periods) upward, then downward:
        //    both scans keep a band (no fall-back to c1) and the code is within one of the peak
        for (i = 0; i < 2; i = i + 1) begin
            peak = 27.0;
            droop = (i == 0 ? 0.2e-3 : -0.2e-3) / 16.0;
            pulse_start(200.0);
            wait_done(3.0e6, ok);
            err = code - 27; if (err < 0) err = -err;
            $display("droop %+0.2f mV/step: code %0d, edges up %0d..%0d (%0d), down %0d..%0d (%0d)",
                     droop * 16.0e3, code, dut.lo_up, dut.hi_up, dut.any_up, dut.lo_dn, dut.hi_dn, dut.any_dn);
            check(ok && dut.any_up && dut.any_dn, "droop 0.2 mV/step: a band in both scans");
            check(ok && err <= 1, "droop 0.2 mV/step: search ends within one code of the peak");
        end
        droop = 0.0;

        // 8. over every search above: 11 reach pass 2 (checks 1, 2, 5, 6, 7; the two of 3b and 4
        //    end in pass 1), each with two holds, one a scan; each hold at most 25 steps (400 tone
        //    periods, one tick of 8 more for the synchroniser's latency) and each after a CLR
        $display("holds %0d, longest %0d tone periods, without a CLR before %0d", holds, hold_max, holds_no_clr);
        check(holds == 22, "two holds in each of the 11 searches that reach pass 2");
        check(holds > 0 && hold_max <= 408, "each hold lasts at most one scan of 25 steps");
        check(holds > 0 && holds_no_clr == 0, "the detector is cleared before each hold");

        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tb_cal_ctrl: %0d failures", failures);
        $finish;
    end
endmodule
