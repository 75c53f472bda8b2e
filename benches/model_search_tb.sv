// model_search_tb: the real-number model (model/*.sv) with rtl/cal_ctrl.sv, for the command
// benches model_search and model_agree (benches/model_search.py writes the parameter file).
//   +mode=search +itun=UA   RST_N, START, the whole search; prints f_osc_hz, model_ref_code
//                           (the code whose model f0 is nearest f_osc), code, done, ticks
//   +mode=amp +itun=UA +code=N
//                           the code held (cal_ctrl's output not used); after 40 tone periods
//                           the fundamental's amplitude of OUTP - OUTN over 8 periods (a DFT
//                           at the model's 128 steps a period): amp_mv
//   +trace=FILE (search mode)  a line a code held: its start (us), the code, HIT and TRACK
//                           at its end, the detector's held value then and the output's crest
//                           over it (mV), for the datasheet's plot (tools/plot_search.py)
// CLK is 1 MHz. Every wait is bounded by a count of tone periods: a search that has not ended
// after 8000 tone periods (the two passes with their re-takes take ~1480) stops the run
// with $fatal and no figure.
`timescale 1ns/1ps

module model_search_tb;
    reg  clk = 0, rst_n = 1, start = 0, capsel = 0, run = 1;
    real itun = 1.85;
    always #500 clk = ~clk;

    wire tone, smp, hit, done, clr, track, fclr, upd;
    wire [5:0] code_l;
    reg  [5:0] code_hold = 6'd27;
    reg        hold = 0;
    wire [5:0] code = hold ? code_hold : code_l;
    real f_osc, vtri, vout, f0;

    osc_model    osc (.rst_n(rst_n), .capsel(capsel), .run(run), .itun_ua(itun), .f_osc(f_osc),
                      .vtri(vtri), .tone(tone), .smp(smp));
    filter_model flt (.smp(smp), .vin(vtri), .f_osc(f_osc), .itun_ua(itun), .code(code),
                      .vout(vout), .f0(f0));
    pkdet_model  pk  (.smp(smp), .vin(vout), .clr(clr), .track(track), .fclr(fclr), .upd(upd),
                      .hit(hit));
    cal_ctrl     dut (.clk(clk), .rst_n(rst_n), .start(start), .tone(tone), .hit(hit),
                      .capsel(capsel), .code(code_l), .done(done), .clr(clr), .track(track),
                      .fclr(fclr), .upd(upd));

    localparam real PI = 3.14159265358979;
    // the trace: one line a code held, written when it ends: its start, the code, HIT and
    // TRACK at its end, the held value then and the output's crest over it
    string  trace_path;
    integer tf = 0, code_cur = -1;
    real    crest = 0.0, t_start = 0.0;
    always @(smp) if (vout > crest) crest = vout;
    task trace_line;
        if (tf != 0 && code_cur >= 0)
            $fdisplay(tf, "%.3f %0d %0d %0d %.4f %.4f", t_start / 1e3, code_cur, hit, track,
                      pk.held * 1e3, crest * 1e3);
    endtask
    always @(code) begin
        trace_line;
        code_cur = code; t_start = $realtime; crest = 0.0;
    end

    string  mode;
    integer n, code_i, periods;
    real    ac, as, amp;
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_search_tb: no +mode=");
        if (!$value$plusargs("itun=%f", itun)) $fatal(1, "model_search_tb: no +itun=");
        // RST_N falls (an edge, so that every asynchronous reset acts in the simulator) and rises
        #100 rst_n = 0;
        #3000 rst_n = 1;
        if (mode == "search") begin
            if ($value$plusargs("trace=%s", trace_path)) begin
                tf = $fopen(trace_path, "w");
                if (tf == 0) $fatal(1, "model_search_tb: cannot write %0s", trace_path);
                $fdisplay(tf, "# t_us code hit track held_mv crest_mv");
            end
            repeat (4) @(posedge tone);
            @(posedge clk) #10 start = 1;
            #2000 start = 0;
            periods = 0;
            while (!done && periods < 8000) begin
                @(posedge tone);
                periods = periods + 1;
            end
            if (!done) $fatal(1, "model_search_tb: no DONE after %0d tone periods", periods);
            $display("f_osc_hz = %.6e", f_osc);
            $display("model_ref_code = %0d", flt.ref_code(f_osc, itun));
            $display("code = %0d", code);
            $display("done = %0d", done);
            $display("periods = %0d", periods);
            if (tf != 0) begin trace_line; $fclose(tf); end
        end else if (mode == "amp") begin
            if (!$value$plusargs("code=%d", code_i)) $fatal(1, "model_search_tb: no +code=");
            code_hold = code_i;
            hold = 1;
            repeat (40) @(posedge tone);
            ac = 0.0; as = 0.0;
            for (n = 0; n < 8 * osc.STEPS; n = n + 1) begin
                @(smp);
                ac = ac + vout * $cos(2.0 * PI * osc.ph);
                as = as + vout * $sin(2.0 * PI * osc.ph);
            end
            amp = 2.0 * $sqrt(ac * ac + as * as) / (8 * osc.STEPS);
            $display("f_osc_hz = %.6e", f_osc);
            $display("f0_hz = %.6e", f0);
            $display("amp_mv = %.4f", amp * 1e3);
        end else $fatal(1, "model_search_tb: unknown mode %0s", mode);
        $finish;
    end
endmodule
