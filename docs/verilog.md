# Behavioural Verilog model of the TDC

Files: `verilog/egret_tdc.v` (the model), `verilog/egret_tdc_tb.v` (Icarus Verilog bench),
`egret_taps/views/verilog_model.py` (parameters from transistor-level runs, iverilog/vvp, comparison),
`tests/test_verilog_model.py`. Everything generated goes to `build/verilog/` (parameter include
files, intervals, codes, `vvp` binaries, `compare.json`) and `build/runs/verilog_*/` (ngspice decks).

    python -m egret_taps.views.verilog_model      # characterise, write parameters, compare; prints the summary
    pytest -q tests/test_verilog_model.py         # the same, with its checks (about 1.5-2 min on 2 workers)

## The model (`egret_tdc`)
Ports: `start` (line input), `stop` (sampling edge), `ref_clk` (DLL reference), `cal`, `hold`;
outputs `therm[15:0]` (bit k-1 = tap k had risen when `stop` rose, k = 1..16), `count[4:0]` (ones in
`therm`) and `locked`.

* Line: line input -> dummy D0 -> tap0 -> E1 -> tap1 ... E16 -> tap16, as `xschem/egret_line16.sch`.
  Each tap is a transport delay: rising `scale * Dk_RISE` ps (the control voltage acts only on the
  pull-up), falling `Dk_FALL` ps (no control). The 17 + 17 delays, `LSB_PS` (the mean tap delay at lock),
  and the scale range `SCALE_MIN`/`SCALE_MAX` (line delay at Vctrl = 0 and VDD over the delay at
  lock) are parameters. Their defaults are 0 or 1, and the model stops at time 0 while any delay is unset.
* `cal = 1` calibrates. The line input is `ref_clk`. Each reference period, a single-edge phase
  detector compares t(tap16) - t(tap0) with the reference's high time. The delay scale moves by
  `CAL_GAIN` times the relative error (a proportional charge pump), clamped to the control range.
  It starts at `SCALE_INIT` (a cold start at Vctrl = 0, which is the fast end). `locked` means that
  |error| < LSB/4. The lock transient is not fitted to the transistor-level DLL.
* `cal = 0, hold = 1` holds: the line input is `start`. The scale drifts at `DROOP_PER_MS` (a
  relative change per ms, counted from when hold rose). With `cal = 0, hold = 0` the scale is frozen.
* Validity domain:
  * `start` stays high until the conversion is done.
  * When `start` rises, the line is at rest: the previous falling edge has left tap16 and has had
    about 2 ns to recover.
  * The start driver's edge rate sets `D0_RISE` (input -> tap0). Each edge rate gets its own
    parameter file.

## Where the parameters come from
`characterise()` simulates the line testbench `xschem/egret_line_tb_taps.sch`, the same one the
line benches use. Each tap is loaded by the next element, one tap-multiplexer input and the 2 fF
wiring allowance. The runs use the typical corner, tran max step 5 ps and 50 % crossings:
1. a sweep of 4 points over Vctrl 0..VDD, which gives the scale range and the bracket;
2. log-delay interpolation and secant steps until t(tap16) - t(tap0) = 2.0 ns within 0.25 ps
   (`hand.T_TOTAL`, the specification's 250 MHz half period);
3. at that Vctrl: the rising delay of every tap and the falling delay of every tap (input high before),
   plus D0 for each start edge rate used in the comparison (20, 50, 80 ps, 0-100 %).

`write_params()` writes the instance parameter list `build/verilog/egret_tdc_params.vh` (default
edge 20 ps) and `build/verilog/start_<edge>ps/egret_tdc_params.vh`. Nothing is typed in.

## The comparison
The same start edges run in ngspice on the line at the lock Vctrl (two decks, one per worker) and in
the Icarus bench. Before its intervals, the bench first calibrates from a cold start on a 2.0 ns
reference, then holds. Each start edge gets 78 stops:
* 16 probes, 3 ps before or after each tap's crossing;
* 2 stops inside the guard band;
* 60 stops spread uniformly over 0 .. tap16 + 100 ps.

In the Icarus bench, each (start, stop) pair is its own interval.

**Transistor-level code:** the number of taps 1..16 whose rising output crossed VDD/2 before the
stop time. Code and 16-bit pattern must agree exactly. A stop closer than 2 ps to any transistor-level
tap crossing is excluded and counted.

| start edge | history | use |
|---|---|---|
| 50 ps | first edge of its deck (line at rest since t = 0) | compared |
| 80 ps | first edge of its deck | compared |
| 20 ps | "quiet": 2 ns after the previous falling edge left tap16 | compared |
| 20 ps | "tight": 300 ps behind the previous falling edge at the worst tap | reported only (outside the validity domain) |

The test fails if any compared pair disagrees. It also fails if fewer than 200 pairs are compared,
if any code 0..16 is missing, if the stops do not span before tap1 to past tap16, or if more than
10 % of the pairs are excluded. It also checks two things:
* a model with one tap delay 12 ps too long disagrees, in both directions, because the calibration
  spreads the error over the line;
* the hold drift matches `DROOP_PER_MS` over 1 ms. With `DROOP_PER_MS` = 0 there is no drift;
  the non-zero check uses the spec's 0.5 LSB/ms limit as the rate.

## Results
Every figure below is printed by the run and written to `build/verilog/compare.json`.

Run at the commit that added this file (typical corner, 2 workers):
* Lock: Vctrl = 0.659 V, t(tap16) - t(tap0) = 1999.97 ps, LSB 125.0 ps. The model calibrated to
  scale 1.000014 with `locked` set.
* Comparison: 234 intervals; 222 compared and all 222 agree, 12 excluded. Codes 0..16 all occur.
  The largest tap time difference between model and transistor level is 0.04 ps.
* The two "first" edges match the characterisation almost by construction: same rest state, same
  edge rates. What they check is the model's machinery (calibration, hold, transport, sampling,
  count). The "quiet" edge checks that the line recovers fully after a pulse.
* Outside the validity domain, the "tight" edge arrives up to 4.2 ps late at the far taps. That
  gives 1 disagreement in 71 compared pairs. The slowdown is about 0.3 ps per tap while the
  previous falling edge is still in the line, plus a step of about 2 ps when that edge leaves
  tap16. It appears with the tile's tap loads (the multiplexer) and is smaller on the bare
  element chain. It is not in the model, so it sets the validity rule above.

Still missing:
* `DROOP_PER_MS` from the DLL's hold-droop bench, once that bench exists;
* `CAL_GAIN` fitted to the DLL lock transient;
* corners other than typical;
* the post-layout (extracted) line.
