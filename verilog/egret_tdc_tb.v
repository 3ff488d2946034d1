// egret_tdc_tb: Icarus Verilog bench of the behavioural TDC model (verilog/egret_tdc.v).
//
//   iverilog -g2012 -I build/verilog -o build/verilog/egret_tdc_tb.vvp verilog/egret_tdc.v verilog/egret_tdc_tb.v
//   vvp -n build/verilog/egret_tdc_tb.vvp +intervals=<in> +codes=<out> +t_ref_half=<ps> +n_cal=<cycles>
//                                        [+t_hold_wait=<ps>]
//
// The model's parameters come from build/verilog/egret_tdc_params.vh (written by
// egret_taps/views/verilog_model.py from transistor-level results; never typed in).
// 1. Calibrate: cal = 1, ref_clk with high time t_ref_half (the DLL's reference) for n_cal
//    periods; then cal = 0, hold = 1. Prints "LOCK <scale> <last error ps> <locked>".
// 2. Intervals: each line of the intervals file is "<t_start> <t_stop> <t_start_fall>" in ps
//    from the end of calibration; start rises at t_start (the 50 % crossing of the line input
//    in the transistor run), stop rises at t_stop. After stop the bench writes
//    "<index> <therm, 16 bits, tap16 first> <count>" to the codes file.
// 3. Optional hold check: waits t_hold_wait ps more in hold and prints "HOLD <scale before>
//    <scale after> <wait ps> <scale when hold rose>" (the droop of the delay scale over that time).
`timescale 1ps/1fs

module egret_tdc_tb;
    reg start = 1'b0, stop = 1'b0, ref_clk = 1'b0, cal = 1'b0, hold = 1'b0;
    wire [15:0] therm;
    wire [4:0]  count;
    wire        locked;

    egret_tdc #(
`include "egret_tdc_params.vh"
    ) dut (.start(start), .stop(stop), .ref_clk(ref_clk), .cal(cal), .hold(hold),
           .therm(therm), .count(count), .locked(locked));

    reg [1023:0] f_in, f_out;
    integer fin, fout, n_cal, idx, rc, c;
    real t_ref_half, t_hold_wait, t0, ts, tp, tf, s_before;

    initial begin
        if (!$value$plusargs("intervals=%s", f_in)) $fatal(1, "tb: +intervals=<file> missing");
        if (!$value$plusargs("codes=%s", f_out)) $fatal(1, "tb: +codes=<file> missing");
        if (!$value$plusargs("t_ref_half=%f", t_ref_half)) $fatal(1, "tb: +t_ref_half=<ps> missing");
        if (!$value$plusargs("n_cal=%d", n_cal)) $fatal(1, "tb: +n_cal=<cycles> missing");
        if (!$value$plusargs("t_hold_wait=%f", t_hold_wait)) t_hold_wait = 0.0;
        fin = $fopen(f_in, "r");
        if (fin == 0) $fatal(1, "tb: cannot open %0s", f_in);
        fout = $fopen(f_out, "w");
        if (fout == 0) $fatal(1, "tb: cannot open %0s", f_out);

        // 1. calibrate
        #(1000.0);
        cal = 1'b1;
        for (c = 0; c < n_cal; c = c + 1) begin
            ref_clk = 1'b1; #(t_ref_half);
            ref_clk = 1'b0; #(t_ref_half);
        end
        ref_clk = 1'b1; #(t_ref_half);     // the last comparison is taken at this rising edge
        ref_clk = 1'b0;
        hold = 1'b1;
        cal = 1'b0;
        $display("LOCK %.9f %.6f %0d", dut.scale, dut.last_error_ps, locked);
        #(4.0 * t_ref_half);                // the reference's last edge leaves the line

        // 2. intervals, times from t0
        t0 = $realtime;
        idx = 0;
        while (!$feof(fin)) begin
            rc = $fscanf(fin, "%f %f %f\n", ts, tp, tf);
            if (rc == 3) begin
                if (tp < ts || tf < tp) $fatal(1, "tb: interval %0d not start <= stop <= start fall", idx);
                if (t0 + ts < $realtime) $fatal(1, "tb: interval %0d overlaps the previous one", idx);
                #(t0 + ts - $realtime) start = 1'b1;
                #(t0 + tp - $realtime) stop = 1'b1;
                #(0.001) $fwrite(fout, "%0d %b %0d\n", idx, therm, count);  // 1 fs: the flip-flops' outputs
                #(t0 + tf - $realtime) begin start = 1'b0; stop = 1'b0; end
                idx = idx + 1;
            end else if (rc != -1) $fatal(1, "tb: malformed line %0d in %0s", idx + 1, f_in);
        end
        $fclose(fin);
        $fclose(fout);
        $display("INTERVALS %0d", idx);

        // 3. hold
        if (t_hold_wait > 0.0) begin
            s_before = dut.cur_scale(0);
            #(t_hold_wait);
            $display("HOLD %.12f %.12f %.3f %.12f", s_before, dut.cur_scale(0), t_hold_wait, dut.scale_held);
        end
        $finish;
    end
endmodule
