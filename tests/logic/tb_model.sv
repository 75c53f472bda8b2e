// tb_model: short known-answer runs of the real-number model's blocks (tests/test_model.py).
//   +mode=osc    +itun=UA [+capsel=1]  : f_osc from TONE's rising edges over 200 periods
//   +mode=chain  +itun=UA +code=N      : filter_model driven by a sine at ratios of its f0;
//                                        prints the chain's gain (peak out over peak in)
//   +mode=pkdet  +track=B +above=R +below=R : held = 100 mV by UPD, then a step to R x held,
//                                        in both orders (above then below, below then above),
//                                        FCLR before each; prints HIT after 8 periods
//   +mode=droop                          : held after 100 us without UPD (droop from the file)
// Each prints `name = value` lines; the model's parameters come from +model_params=PATH.
`timescale 1ns/1ps

module tb_model;
    string mode;
    real   itun = 1.843;
    integer code_i = 27;
    reg    capsel = 0, rst_n = 0, run = 1;
    reg [5:0] code = 27;

    // ---- oscillator ----
    real f_osc, vtri;
    wire tone, smp_o;
    osc_model osc (.rst_n(rst_n), .capsel(capsel), .run(run), .itun_ua(itun), .f_osc(f_osc),
                   .vtri(vtri), .tone(tone), .smp(smp_o));

    // ---- own sine source and step for the filter and detector ----
    localparam integer STEPS = 128;
    localparam real PI = 3.14159265358979;
    real f_src = 1e6, a_src = 0.1, ph = 0.0, vs = 0.0;
    reg  smp = 0, src_on = 0;
    always begin
        #0.001;
        forever begin
            #(1e9 / (f_src * STEPS));
            if (src_on) begin
                ph = ph + 1.0 / STEPS; if (ph >= 1.0) ph = ph - 1.0;
                vs = a_src * $sin(2.0 * PI * ph);
                smp = ~smp;
            end
        end
    end

    real vout, f0;
    filter_model flt (.smp(smp), .vin(vs), .f_osc(f_osc), .itun_ua(itun), .code(code),
                      .vout(vout), .f0(f0));
    reg clr = 0, track = 1, fclr = 1, upd = 0;
    wire hit;
    pkdet_model pk (.smp(smp), .vin(vs), .clr(clr), .track(track), .fclr(fclr), .upd(upd),
                    .hit(hit));

    // peak of the filter output over n source periods
    real pk_out;
    task out_peak(input integer n);
        begin
            pk_out = 0.0;
            repeat (n * STEPS) begin
                @(smp);
                if (vout > pk_out) pk_out = vout;
            end
        end
    endtask
    task periods(input integer n);
        repeat (n * STEPS) @(smp);
    endtask

    integer nedge, i, o;
    real t0, t1, ratios [0:7], above, below, r, tr, h0;
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_model: no +mode=");
        if ($value$plusargs("itun=%f", itun)) ;
        if ($value$plusargs("code=%d", code_i)) code = code_i;
        if ($value$plusargs("capsel=%d", i)) capsel = i;
        #2;
        if (mode == "osc") begin
            #10 rst_n = 1;
            repeat (20) @(posedge tone);               // past the start
            t0 = $realtime;
            repeat (200) @(posedge tone);
            t1 = $realtime;
            $display("f_osc_eq1_hz = %.6e", f_osc);
            $display("f_osc_tone_hz = %.6e", 200.0 / ((t1 - t0) * 1e-9));
        end else if (mode == "chain") begin
            #10;
            $display("f0_hz = %.6e", flt.f0_of(code, f_osc, itun));
            ratios[0] = 0.9; ratios[1] = 0.95; ratios[2] = 0.98; ratios[3] = 1.0;
            ratios[4] = 1.02; ratios[5] = 1.05; ratios[6] = 1.1; ratios[7] = 3.0;
            for (i = 0; i < 8; i = i + 1) begin
                f_src = ratios[i] * flt.f0_of(code, f_osc, itun);
                src_on = 1;
                periods(30);                           // 2Q/w0 = 0.45 periods a biquad
                out_peak(10);
                $display("gain_%0d = %.6e   # at f/f0 = %.3f", i, pk_out / a_src, ratios[i]);
            end
        end else if (mode == "pkdet") begin
            if (!$value$plusargs("track=%d", i)) $fatal(1, "tb_model: no +track=");
            tr = i;
            if (!$value$plusargs("above=%f", above) || !$value$plusargs("below=%f", below))
                $fatal(1, "tb_model: no +above= / +below=");
            src_on = 1; a_src = 0.1;
            for (o = 0; o < 2; o = o + 1) begin
                clr = 1; track = 1; fclr = 1; upd = 0; periods(2);
                clr = 0; upd = 1; periods(4); upd = 0;  // held = 100 mV
                track = (tr != 0);
                h0 = pk.held;
                $display("held_%0d_mv = %.4f", o, h0 * 1e3);
                for (i = 0; i < 2; i = i + 1) begin
                    if ((o == 0) == (i == 0)) r = above; else r = below;
                    fclr = 1; a_src = 0.1 * r; periods(2);
                    fclr = 0; periods(8);
                    $display("hit_order%0d_%0s = %0d", o, (r == above) ? "above" : "below", hit);
                end
                a_src = 0.1;
            end
        end else if (mode == "droop") begin
            src_on = 1; a_src = 0.1;
            clr = 1; periods(2); clr = 0; upd = 1; periods(4); upd = 0;
            h0 = pk.held;
            t0 = $realtime;
            while ($realtime - t0 < 100000.0) @(smp);   // 100 us
            $display("droop_mv = %.6f   # held change over %.3f us", (pk.held - h0) * 1e3, ($realtime - t0) / 1e3);
        end else $fatal(1, "tb_model: unknown mode");
        $finish;
    end
endmodule
