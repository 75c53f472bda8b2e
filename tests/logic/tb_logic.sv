// tb_logic: self-checking Icarus bench of rtl/cal_ctrl.sv around the real-number model
// (model/osc_model.sv, filter_model.sv, pkdet_model.sv; parameters from +model_params=PATH).
// One case a run, chosen by +case=NAME (run_logic_tb.py runs them all). Each run prints
//   case NAME: met (...)   or   case NAME: missed (...)
//   x_outputs NAME = N     cal_ctrl outputs (code, done, clr, track, fclr, upd) X or Z, counted
//                          at every check point after RST_N is released
// A search is judged against the model's reference code, the code whose f0 is nearest f_osc:
// met when DONE = 1 and the code is within 1 of it. Every wait is bounded by a count of tone
// and CLK periods, never by wall time.
// Cases: searches at 1 MHz, 100 kHz and 10 kHz (CAPSEL = 1); droop of the held value upward and
// downward (R8's 0.2 mV per step, pkdet's bound 0.05 mV per step at 1 MHz and 100 kHz); no hit
// in pass 1 (CODE = 27) and in pass 2 (CODE = c1); a stopped tone (watchdog, CODE = 27); a
// CAPSEL edge mid-search; a 20 ns START; START during a search; START just after RST_N with
// CAPSEL = 1; CLK at +-10 %; RST_N from idle, mid pass 1, mid pass 2 and after DONE; a START
// ignored in the search's last step, then one sent half a CLK period after DONE rises.
// x_known is the X count's own check (no reset: 6), run by tests/test_model.py only.
`timescale 1ns/1ps

module tb_logic;
    // ---- stimulus ----
    // RST_N starts high and falls in do_reset: an edge, so that every asynchronous reset
    // (the tone-domain divider too, which sees no CLK) acts in the simulator as in the circuit
    reg  clk = 0, rst_n = 1, start = 0, capsel = 0, run = 1;
    real itun = 1.843;               // uA
    real clk_half = 500.0;           // ns: CLK 1 MHz
    always #(clk_half) clk = ~clk;

    // ---- the model and the logic ----
    wire tone, smp, hit_pk, done, clr, track, fclr, upd;
    wire [5:0] code;
    real f_osc, vtri, vout, f0;
    reg  kill_p1 = 0, kill_p2 = 0;   // bench faults: no HIT with TRACK = 1 / TRACK = 0
    wire hit = hit_pk & ~(kill_p1 & track) & ~(kill_p2 & ~track);

    osc_model    osc (.rst_n(rst_n), .capsel(capsel), .run(run), .itun_ua(itun), .f_osc(f_osc),
                      .vtri(vtri), .tone(tone), .smp(smp));
    filter_model flt (.smp(smp), .vin(vtri), .f_osc(f_osc), .itun_ua(itun), .code(code),
                      .vout(vout), .f0(f0));
    pkdet_model  pk  (.smp(smp), .vin(vout), .clr(clr), .track(track), .fclr(fclr), .upd(upd),
                      .hit(hit_pk));
    cal_ctrl     dut (.clk(clk), .rst_n(rst_n), .start(start), .tone(tone), .hit(hit),
                      .capsel(capsel), .code(code), .done(done), .clr(clr), .track(track),
                      .fclr(fclr), .upd(upd));

    // ---- checks ----
    string  cname;
    integer xout = 0;
    integer bad = 0;                 // failed checks within this case
    string  why = "";

    task xcheck(input string where);
        integer n;
        begin
            n = $isunknown(code) + $isunknown(done) + $isunknown(clr) + $isunknown(track)
              + $isunknown(fclr) + $isunknown(upd);
            if (n != 0) $display("  X or Z on %0d cal_ctrl outputs at %0s (t = %0t)", n, where, $time);
            xout = xout + n;
        end
    endtask
    task note(input string what);
        begin
            if (why == "") why = what;
            else why = {why, "; ", what};
        end
    endtask
    task fail(input string what);
        begin
            bad = bad + 1;
            note(what);
        end
    endtask

    // reset: RST_N low for 3 CLK periods, released between CLK edges, then 4 CLK periods
    task do_reset;
        begin
            rst_n = 0;
            repeat (3) @(posedge clk);
            #(clk_half / 2) rst_n = 1;
            repeat (4) @(posedge clk);
            #1 xcheck("idle after reset");
        end
    endtask
    // START strobe of width w ns, placed between CLK edges
    task strobe(input real w);
        begin
            @(posedge clk); #(clk_half * 0.6);
            start = 1; #(w); start = 0;
        end
    endtask
    // wait for DONE, at most n_tone tone periods plus n_clk CLK periods
    task wait_done(input integer n_tone, input integer n_clk, output bit ok);
        real t_end;
        begin
            t_end = $realtime + n_tone * 1e9 / f_osc + n_clk * 2.0 * clk_half;
            while (!done && $realtime < t_end) #(2.0 * clk_half);
            ok = done;
        end
    endtask
    // wait until the state machine is in state s (bounded), for mid-pass checks
    task wait_state(input [3:0] s, output bit ok);
        real t_end;
        begin
            t_end = $realtime + 4000 * 1e9 / f_osc;
            while (dut.state != s && $realtime < t_end) #(2.0 * clk_half);
            ok = (dut.state == s);
        end
    endtask

    localparam [3:0] S_IDLE = 4'd0, S_CLR1 = 4'd1, S_P1S = 4'd2, S_RTS = 4'd6, S_UPS = 4'd8,
                     S_DNS = 4'd10, S_DNM = 4'd11, S_FIN = 4'd12;
    localparam integer N_TONE = 4000, N_CLK = 5000;   // search bound: ~1330 periods needed

    integer ref_c, err, restarts;
    bit ok;
    // a whole search from START: DONE within the bound, code within 1 of the reference
    task search(input string label);
        begin
            ref_c = flt.ref_code(f_osc, itun);
            strobe(200.0);
            wait_done(N_TONE, N_CLK, ok);
            #1 xcheck("after DONE");
            err = code - ref_c; if (err < 0) err = -err;
            if (!ok) fail($sformatf("%0s: no DONE within %0d tone + %0d CLK periods", label, N_TONE, N_CLK));
            else if (err > 1) fail($sformatf("off by %0d codes", err));
            note($sformatf("%0s: code %0d, reference %0d, f_osc %.4g kHz; c1 %0d, edges up %0d..%0d, down %0d..%0d",
                           label, code, ref_c, f_osc / 1e3, dut.c1, dut.lo_up, dut.hi_up, dut.lo_dn, dut.hi_dn));
        end
    endtask

    // count restarts of pass 1 (entries into S_CLR1) for the START-during-search case
    reg [3:0] st_prev = 0;
    initial restarts = 0;
    always @(posedge clk) begin
        if (dut.state == S_CLR1 && st_prev != S_CLR1) restarts = restarts + 1;
        st_prev = dut.state;
    end

    real dr, t_bound;
    reg  tog0, ack_end = 0;
    initial begin
        if (!$value$plusargs("case=%s", cname)) $fatal(1, "tb_logic: no +case=NAME");
        #2;                                   // the models have read their parameters
        if (cname == "search_1m") begin itun = 1.843; do_reset; search("1 MHz");
        end else if (cname == "search_100k") begin itun = 0.170; do_reset; search("100 kHz");
        end else if (cname == "search_10k_capsel") begin itun = 0.170; capsel = 1; do_reset; search("10 kHz, CAPSEL = 1");
        end else if (cname == "droop_up_1m" || cname == "droop_down_1m" ||
                     cname == "droop_up_limit_1m" || cname == "droop_down_limit_1m" ||
                     cname == "droop_up_limit_100k" || cname == "droop_down_limit_100k") begin
            // droop of the held value, in mV per code step of pass 2's scans (SETTLE + MEASURE,
            // 16 tone periods): 0.2 mV/step is design review R8's case, 0.05 mV/step the
            // pkdet block's bound (architecture, blocks table); upward (+) and downward (-)
            if (cname == "droop_up_limit_100k" || cname == "droop_down_limit_100k") itun = 0.170;
            else itun = 1.843;
            #1;                                        // f_osc follows I_TUN on the next step
            @(osc.smp);
            if (cname == "droop_up_1m" || cname == "droop_down_1m") dr = 0.2; else dr = 0.05;
            if (cname == "droop_down_1m" || cname == "droop_down_limit_1m" || cname == "droop_down_limit_100k") dr = -dr;
            pk.droop = dr * 1e-3 * f_osc / 16.0;       // V/s
            do_reset;
            search($sformatf("droop %+.2f mV/step (%+.5f mV/us)", dr, dr * f_osc / 16.0 / 1e6));
        end else if (cname == "no_hit_pass1") begin
            itun = 1.843; kill_p1 = 1; do_reset;
            strobe(200.0); wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
            if (!ok) fail("no DONE");
            else if (code != 27) fail($sformatf("CODE %0d, not 27", code));
            note($sformatf("CODE %0d (expected 27), DONE %b", code, done));
        end else if (cname == "no_hit_pass2") begin
            itun = 1.843; kill_p2 = 1; do_reset;
            strobe(200.0); wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
            if (!ok) fail("no DONE");
            else if (code != dut.c1 || code[1:0] != 2'b00) fail($sformatf("CODE %0d, c1 %0d", code, dut.c1));
            note($sformatf("CODE %0d, c1 %0d (expected CODE = c1), DONE %b", code, dut.c1, done));
        end else if (cname == "tone_stopped") begin
            itun = 1.843; do_reset;
            strobe(200.0);
            repeat (300) @(posedge clk);
            run = 0;                          // the oscillator stalls mid pass 1
            wait_done(0, 4096 + 200, ok); #1 xcheck("after DONE");
            if (!ok) fail("no DONE within 4296 CLK periods of the stall");
            else if (code != 27) fail($sformatf("CODE %0d, not 27", code));
            note($sformatf("CODE %0d (expected 27 by the watchdog), DONE %b", code, done));
            run = 1;
        end else if (cname == "capsel_edge_mid") begin
            itun = 1.843; do_reset;
            strobe(200.0);
            wait_state(S_UPS, ok);            // mid pass 2
            if (!ok) fail("pass 2 not reached");
            #(clk_half * 0.6) capsel = 1;     // the edge, between CLK edges
            repeat (4) @(posedge clk); #1 xcheck("after the CAPSEL edge");
            if (!(done == 0 && code == 27 && dut.state == S_IDLE))
                fail($sformatf("4 CLK after the edge: DONE %b CODE %0d state %0d (expected 0, 27, idle)", done, code, dut.state));
            repeat (100) @(posedge clk);
            if (done) fail("DONE rose without a START after the edge");
            search("START again at CAPSEL = 1");
        end else if (cname == "start_short") begin
            itun = 1.843; do_reset;
            ref_c = flt.ref_code(f_osc, itun);
            @(posedge clk); #(clk_half * 0.6);
            start = 1; #20 start = 0;         // 20 ns strobe, between CLK edges
            repeat (8) @(posedge clk);
            if (dut.state == S_IDLE) fail("the 20 ns strobe did not start a search");
            wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
            err = code - ref_c; if (err < 0) err = -err;
            if (!ok) fail("no DONE"); else if (err > 1) fail("code off");
            note($sformatf("code %0d, reference %0d", code, ref_c));
        end else if (cname == "start_during") begin
            itun = 1.843; do_reset;
            ref_c = flt.ref_code(f_osc, itun);
            strobe(200.0);
            wait_state(S_P1S, ok);
            repeat (200) @(posedge clk);
            strobe(200.0);                    // mid pass 1
            wait_state(S_UPS, ok);
            repeat (50) @(posedge clk);
            strobe(200.0);                    // mid pass 2
            wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
            err = code - ref_c; if (err < 0) err = -err;
            if (!ok) fail("no DONE"); else if (err > 1) fail("code off");
            if (restarts != 1) fail($sformatf("pass 1 entered %0d times", restarts));
            note($sformatf("code %0d, reference %0d, pass 1 entered %0d time(s)", code, ref_c, restarts));
        end else if (cname == "clk_fast_1m" || cname == "clk_slow_1m") begin
            clk_half = (cname == "clk_fast_1m") ? 500.0 / 1.1 : 500.0 / 0.9;
            itun = 1.843; do_reset;
            if (cname == "clk_fast_1m") search("CLK 1.1 MHz"); else search("CLK 0.9 MHz");
        end else if (cname == "reset_states") begin
            // RST_N asserted from idle, mid pass 1, mid pass 2 and after DONE: after the release
            // every output known, CODE = 27, DONE = 0, the state machine idle
            itun = 1.843; do_reset;
            for (int k = 0; k < 4; k++) begin
                if (k == 1) begin strobe(200.0); wait_state(S_P1S, ok); repeat (100) @(posedge clk); end
                if (k == 2) begin strobe(200.0); wait_state(S_DNS, ok); end
                if (k == 3) begin strobe(200.0); wait_done(N_TONE, N_CLK, ok); end
                #1 xcheck($sformatf("state %0d before reset", dut.state));
                do_reset;
                if (!(code == 27 && done == 0 && dut.state == S_IDLE))
                    fail($sformatf("after reset from check %0d: CODE %0d DONE %b state %0d", k, code, done, dut.state));
            end
            note("from idle, mid pass 1, mid pass 2, after DONE");
        end else if (cname == "start_after_reset_capsel1") begin
            // CAPSEL = 1 through reset, START sent right after RST_N rises (one CLK period
            // later, between edges): it is not during a search, so it must start one
            itun = 0.170; capsel = 1;
            rst_n = 0;
            repeat (3) @(posedge clk);
            #(clk_half / 2) rst_n = 1;
            ref_c = flt.ref_code(f_osc, itun);
            strobe(200.0);
            repeat (20) @(posedge clk);
            #1 xcheck("20 CLK after the START");
            if (dut.state == S_IDLE) begin
                fail($sformatf("START lost: state idle, DONE %b, CODE %0d 20 CLK after it", done, code));
            end else begin
                wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
                err = code - ref_c; if (err < 0) err = -err;
                if (!ok) fail("no DONE"); else if (err > 1) fail($sformatf("off by %0d codes", err));
                note($sformatf("code %0d, reference %0d, f_osc %.4g kHz", code, ref_c, f_osc / 1e3));
            end
        end else if (cname == "start_after_done") begin
            // START A in the search's last step (ignored: a search runs; its acknowledge holds the
            // catch flop clear for 3 CLK cycles), START B half a CLK period after DONE rises: B,
            // sent on seeing DONE, must start a new search. The case checks that A was still
            // acknowledged when the search ended, or it has not tested the window.
            itun = 1.843; do_reset;
            ref_c = flt.ref_code(f_osc, itun);
            strobe(200.0);
            t_bound = $realtime + N_TONE * 1e9 / f_osc;
            while (!(dut.state == S_DNM && dut.code == dut.sc_lo) && $realtime < t_bound) @(posedge clk);
            if (!(dut.state == S_DNM && dut.code == dut.sc_lo)) fail("the last step of the down scan not reached");
            else begin
                tog0 = dut.ttog;              // the last tick: the divider's next toggle
                t_bound = $realtime + 16 * 1e9 / f_osc;
                while (dut.ttog == tog0 && $realtime < t_bound) #10;
                #10 start = 1; #200 start = 0;                 // START A
                t_bound = $realtime + 16 * 2.0 * clk_half;
                while (!dut.done_r && $realtime < t_bound) @(posedge clk);
                #1 ack_end = dut.ack;
                wait_done(0, 16, ok);
                if (!ack_end) fail("START A was not acknowledged when the search ended (window missed)");
                else if (!ok) fail("no DONE after the search with START A");
                else begin
                    #(clk_half * 0.6) start = 1; #200 start = 0;   // START B
                    repeat (8) @(posedge clk); #1 xcheck("8 CLK after START B");
                    if (dut.state == S_IDLE || dut.state == S_FIN || done)
                        fail($sformatf("START B lost: 8 CLK after it state %0d, DONE %b", dut.state, done));
                    else begin
                        wait_done(N_TONE, N_CLK, ok); #1 xcheck("after DONE");
                        err = code - ref_c; if (err < 0) err = -err;
                        if (!ok) fail("no DONE after START B"); else if (err > 1) fail($sformatf("off by %0d codes", err));
                    end
                end
            end
            note($sformatf("START A acknowledged at the end %b; code %0d, reference %0d", ack_end, code, ref_c));
        end else if (cname == "x_known") begin
            // the X count's own known answer (not a product case): RST_N never falls, so no
            // reset reaches cal_ctrl and all 6 outputs stay X
            repeat (8) @(posedge clk);
            #1 xcheck("without a reset");
            note("RST_N never asserted: the X count must read 6");
        end else $fatal(1, "tb_logic: unknown case '%0s'", cname);
        if (bad == 0) $display("case %0s: met (%0s)", cname, why);
        else          $display("case %0s: missed (%0s)", cname, why);
        $display("x_outputs %0s = %0d", cname, xout);
        $finish;
    end
endmodule
