// egret_tdc: behavioural model of the egret-taps TDC (16-tap line, DLL calibrate/hold,
// flip-flops that sample the taps at the stop edge).
//
// Line: line_in -> dummy D0 -> tap0 -> E1 -> tap1 ... E16 -> tap16 (xschem/egret_line16.sch).
// Each tap k is a transport delay of its input: the rising edge takes scale * Dk_RISE ps
// (the control voltage acts on the pull-up only), the falling edge Dk_FALL ps (no control).
// All Dk_* and LSB_PS are parameters taken from a transistor-level run of the line at the
// typical corner and the DLL's lock control voltage (egret_taps/views/verilog_model.py writes
// them to build/verilog/egret_tdc_params.vh); with the defaults (0) the model stops at time 0.
//
// Modes:
//   cal = 1           calibrate: the line input is ref_clk; each reference period a single-edge
//                     phase detector compares t(tap16) - t(tap0) with the reference's high
//                     time and corrects the delay scale by CAL_GAIN x the relative error
//                     (proportional charge pump); locked = |error| < LSB_PS / 4.
//   cal = 0, hold = 1 hold: the line input is start, the scale is held and drifts at
//                     DROOP_PER_MS (relative change of the delay per ms) from the moment
//                     hold rose (the hold capacitor's droop).
//   cal = 0, hold = 0 the scale is frozen (an ideal hold, no droop).
// Conversion: at each rising edge of stop, therm[k-1] <= tap[k] (k = 1..16) and count <= the
// number of ones in therm: the taps that the start edge had reached when stop rose.
// Validity: start must stay high until the conversion is done (a pulse narrower than a tap's
// rising delay is swallowed by the silicon; the model warns instead of modelling it), and the
// line must be at rest when start rises: the previous falling edge has left tap16 and the line
// has had ~2 ns to recover (egret_taps/views/verilog_model.py checks this domain against the
// transistor-level line; a start that follows the previous falling edge closely arrives several
// ps late at the far taps in silicon, which the model does not reproduce).
`timescale 1ps/1fs

module egret_tdc #(
    parameter real D0_RISE = 0.0,
    parameter real D1_RISE = 0.0,
    parameter real D2_RISE = 0.0,
    parameter real D3_RISE = 0.0,
    parameter real D4_RISE = 0.0,
    parameter real D5_RISE = 0.0,
    parameter real D6_RISE = 0.0,
    parameter real D7_RISE = 0.0,
    parameter real D8_RISE = 0.0,
    parameter real D9_RISE = 0.0,
    parameter real D10_RISE = 0.0,
    parameter real D11_RISE = 0.0,
    parameter real D12_RISE = 0.0,
    parameter real D13_RISE = 0.0,
    parameter real D14_RISE = 0.0,
    parameter real D15_RISE = 0.0,
    parameter real D16_RISE = 0.0,
    parameter real D0_FALL = 0.0,
    parameter real D1_FALL = 0.0,
    parameter real D2_FALL = 0.0,
    parameter real D3_FALL = 0.0,
    parameter real D4_FALL = 0.0,
    parameter real D5_FALL = 0.0,
    parameter real D6_FALL = 0.0,
    parameter real D7_FALL = 0.0,
    parameter real D8_FALL = 0.0,
    parameter real D9_FALL = 0.0,
    parameter real D10_FALL = 0.0,
    parameter real D11_FALL = 0.0,
    parameter real D12_FALL = 0.0,
    parameter real D13_FALL = 0.0,
    parameter real D14_FALL = 0.0,
    parameter real D15_FALL = 0.0,
    parameter real D16_FALL = 0.0,
    parameter real LSB_PS = 0.0,        // mean tap delay at lock (ps)
    parameter real SCALE_INIT = 1.0,    // delay scale at time 0 (cold start: control voltage 0)
    parameter real SCALE_MIN = 1.0,     // delay scale at the fast end of the control range
    parameter real SCALE_MAX = 1.0,     // delay scale at the slow end of the control range
    parameter real CAL_GAIN = 0.5,      // fraction of the relative error corrected per cycle
    parameter real DROOP_PER_MS = 0.0   // relative drift of the delay scale in hold, per ms
) (
    input  wire        start,
    input  wire        stop,
    input  wire        ref_clk,
    input  wire        cal,
    input  wire        hold,
    output reg  [15:0] therm,
    output reg  [4:0]  count,
    output reg         locked
);
    localparam integer NT = 17;

    function real d_rise(input integer k);
        case (k)
            0: d_rise = D0_RISE;
            1: d_rise = D1_RISE;
            2: d_rise = D2_RISE;
            3: d_rise = D3_RISE;
            4: d_rise = D4_RISE;
            5: d_rise = D5_RISE;
            6: d_rise = D6_RISE;
            7: d_rise = D7_RISE;
            8: d_rise = D8_RISE;
            9: d_rise = D9_RISE;
            10: d_rise = D10_RISE;
            11: d_rise = D11_RISE;
            12: d_rise = D12_RISE;
            13: d_rise = D13_RISE;
            14: d_rise = D14_RISE;
            15: d_rise = D15_RISE;
            16: d_rise = D16_RISE;
            default: d_rise = 0.0;
        endcase
    endfunction

    function real d_fall(input integer k);
        case (k)
            0: d_fall = D0_FALL;
            1: d_fall = D1_FALL;
            2: d_fall = D2_FALL;
            3: d_fall = D3_FALL;
            4: d_fall = D4_FALL;
            5: d_fall = D5_FALL;
            6: d_fall = D6_FALL;
            7: d_fall = D7_FALL;
            8: d_fall = D8_FALL;
            9: d_fall = D9_FALL;
            10: d_fall = D10_FALL;
            11: d_fall = D11_FALL;
            12: d_fall = D12_FALL;
            13: d_fall = D13_FALL;
            14: d_fall = D14_FALL;
            15: d_fall = D15_FALL;
            16: d_fall = D16_FALL;
            default: d_fall = 0.0;
        endcase
    endfunction

    // ---------------------------------------------------------------- delay scale
    real scale;          // 1.0 = the line as characterised at the lock control voltage
    real scale_held;     // value when hold rose
    real t_held;         // time hold rose (ps)
    real last_error_ps;  // last phase-detector error in calibrate mode

    function real cur_scale(input dummy);
        begin
            if (!cal && hold)
                cur_scale = scale_held * (1.0 + DROOP_PER_MS * ($realtime - t_held) / 1.0e9);
            else
                cur_scale = scale;
        end
    endfunction

    integer k0;
    initial begin
        scale = SCALE_INIT; scale_held = SCALE_INIT; t_held = 0.0; last_error_ps = 0.0;
        locked = 1'b0; therm = 16'b0; count = 5'd0;
        if (LSB_PS <= 0.0) $fatal(1, "egret_tdc: LSB_PS not set (include egret_tdc_params.vh)");
        for (k0 = 0; k0 < NT; k0 = k0 + 1)
            if (d_rise(k0) <= 0.0 || d_fall(k0) <= 0.0)
                $fatal(1, "egret_tdc: tap %0d delay not set (include egret_tdc_params.vh)", k0);
        if (SCALE_MIN > SCALE_INIT || SCALE_INIT > SCALE_MAX)
            $fatal(1, "egret_tdc: SCALE_INIT outside [SCALE_MIN, SCALE_MAX]");
    end

    always @(posedge hold) begin
        scale_held = scale;
        t_held = $realtime;
    end
    always @(negedge hold) if (!cal) scale = cur_scale(0);   // keep the drifted value

    // ---------------------------------------------------------------- line
    reg        cal_launch = 1'b0;   // ref_clk, passed on after the phase detector's update
    wire       line_in = cal ? cal_launch : start;
    reg [16:0] tap = 17'b0;
    wire [16:0] src = {tap[15:0], line_in};

    genvar k;
    generate
        for (k = 0; k < NT; k = k + 1) begin : g_tap
            real t_due = 0.0;         // when the last scheduled rising edge lands
            always @(posedge src[k]) begin
                t_due = $realtime + cur_scale(0) * d_rise(k);
                tap[k] <= #(cur_scale(0) * d_rise(k)) 1'b1;
            end
            always @(negedge src[k]) begin
                if ($realtime + d_fall(k) <= t_due)
                    $display("egret_tdc WARNING %0t: pulse at tap %0d narrower than its delay (swallowed in silicon, not modelled)",
                             $realtime, k);
                tap[k] <= #(d_fall(k)) 1'b0;
            end
        end
    endgenerate

    // ---------------------------------------------------------------- DLL (calibrate)
    real t_ref_rise = -1.0, t_ref_fall = -1.0, t_tap0 = -1.0, t_tap16 = -1.0;
    real t_line, t_high, err, s_new;

    always @(ref_clk) begin
        if (cal && ref_clk) begin
            // the previous cycle: reference high time against the line delay tap0 -> tap16
            if (t_ref_rise >= 0.0 && t_ref_fall > t_ref_rise && t_tap0 > t_ref_rise) begin
                t_line = (t_tap16 > t_tap0) ? (t_tap16 - t_tap0) : ($realtime - t_tap0);
                t_high = t_ref_fall - t_ref_rise;
                err = t_high - t_line;
                last_error_ps = err;
                locked = (err < LSB_PS / 4.0) && (err > -LSB_PS / 4.0);
                s_new = scale * (1.0 + CAL_GAIN * err / t_line);
                if (s_new < SCALE_MIN) s_new = SCALE_MIN;
                if (s_new > SCALE_MAX) s_new = SCALE_MAX;
                scale = s_new;
            end
            t_ref_rise = $realtime;
            t_tap0 = -1.0;
            t_tap16 = -1.0;
        end
        if (cal && !ref_clk) t_ref_fall = $realtime;
        cal_launch = ref_clk;
    end
    always @(posedge tap[0])  if (cal) t_tap0 = $realtime;
    always @(posedge tap[16]) if (cal) t_tap16 = $realtime;
    always @(posedge cal) begin
        t_ref_rise = -1.0; t_ref_fall = -1.0;
    end
    always @(negedge cal) if (hold) begin
        scale_held = scale;
        t_held = $realtime;
    end

    // ---------------------------------------------------------------- sampling flip-flops
    integer i;
    reg [4:0] n;
    always @(posedge stop) begin
        n = 0;
        for (i = 1; i < NT; i = i + 1) n = n + tap[i];
        therm <= tap[16:1];
        count <= n;
    end
endmodule
