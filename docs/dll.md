# The single-edge DLL

Schematics: `xschem/egret_dll*.sch`, written by `egret_taps/dll_cells.py` (the description
is the design; `tests/test_dll.py` checks that the committed schematics are the generated
ones and that xschem's netlist carries every described device with its W/L). Benches:
`egret_taps/benches/dll_lock.py`, `dll_droop.py` on one testbench `xschem/egret_dll_tb.sch`.
Devices: sg13_lv_nmos / sg13_lv_pmos, cap_cmim, rppd only; no kit cell, no ideal element in
the block (ideal sources in the testbench only).

## Architecture

| cell | what |
|---|---|
| `egret_dll_seq` | reference buffer and phase splitter, 2-bit Johnson counter on the reference's falling edges (one comparison per 16 ns), launch `lin` = reference high phase inside state 11, target `tgt_pre` = the following falling edge (2.0 ns later), window reset `wrst`, the fine pump's pulse `pls_b` (the reference high phase of state 01, 2 ns, 2 ns after the target), calibrate latch `run` (set by `cal`, reset by the burst timer's end `tend`), burst timer (cleared by `done` through two inverters, so `tend` falls only after `done` has risen: the end of the burst has a margin by construction), non-overlapping hold-switch / keeper controls. While idle (hold) the launch gates pass the system's `start` to the line (`lin = start`): the line is the TDC's delay line. |
| `egret_replica` | the target's copy of the line's input end: two elements (R0 as D0, R1 as its load) and one tap buffer, laid out by the line's own generator (`layout/line16.py tapped_line`), so R0 sees what D0 sees. |
| `egret_t16buf` | two inverters (input 0.3/0.75 um, threshold near VDD/2); one copy on the detector's target input, one in the tile at the line's end on tap16 (the run to the detector hangs on it). |
| `egret_dll_pd` | **bang-bang detector**: tap16 (through the tile's end-of-line buffer and its run) and the target (through the detector's own copy of that buffer, loaded by a gate pair that stands for the run) caught in two equal set/reset latches, a cross-coupled NAND3 arbiter on the latches (the lock point is its balance), the decision read out as `up` or `dn` during `pls_b`; a third latch on tap16 delayed by T_C (two inverters) against the target's latch gives the coarse levels `csa` (L16C set), `csb` (LT not set). |
| `egret_dll_cp` | fine pump: 0.3 unit up and down for the 2 ns pulse (29 / 22 fC at typical, 18 / 13 at slow-cold, 43 / 34 at fast-hot); medium pump: a switched capacitor (an nMOS gate of 60 um^2, held at VDD between pulses, dumped onto `vcp` during every `up` until the first `dn` of a burst: gear latch), a charge of about C (VDD - vcp), largest at the slow corners far from lock; coarse pump: 60 units, its pulse formed here from `csa` and `csb` (NAND2), on from tap16 + T_C to the target; rppd-referenced bias enabled by `run`, MOS decoupling on both bias nodes. |
| `egret_dll_hold` | hold transmission gate (40 um each device) between the pump node `vcp` and `vctrl`, and a keeper that ties `vcp` to a mid-rail node while holding. |
| `egret_dll` | the above, the replica, one NAND2-input pair on the target (the multiplexer's load on a tap) and a gate pair for the rest of a tap's route in the tile, and the hold capacitor: 8 cap_cmim units of 71 x 71 um (~59 pF). |

**Why bang-bang.** The first detector was linear: up and dn pulses whose difference is twice
the error, into a pump with an up and a down branch. Its lock point is where the two
charges are equal, so every difference between the up and the dn path (gates, wires, the
pump's two branches) is a static error. Schematic-level it was trimmed to +10 / -2 / -2 ps;
laid out, the same circuit settled **+204 / +328 / +137 ps** off (typical / slow-cold /
fast-hot; the detector's latch and overlap paths came 2-3x slower and unequal, the up and
dn pulses at the switches 718 / 392 ps at equal inputs). In the bang-bang detector the lock
point is the arbiter's balance, two equal gates on equal latches; what follows the decision
(the read-out gates, the drivers, the up/dn charge mismatch, the pump's transients) sets
only the size of the dither steps around it. The decision is read 2 ns after the target
edge, so a near tie resolves long before it is used.

**Acquisition** from the cold start (vctrl = 0, the line at its fastest) has three speeds,
because the tuning curve is flat far from lock and steep near it (slow-cold: ~1.5 ps/mV of
16-element delay at 0.27 V, ~10 ps/mV at the lock point):
* coarse, proportional to the error beyond T_C (~0.5-1 ns of error corrected per comparison);
* medium, a switched-capacitor step on every "too fast" decision until the first "too
  slow" one: a charge C (VDD - vcp), so its step is largest where the tuning curve is
  flattest (slow corners, vcp low) and smallest near the fast corners' lock; it walks what
  the coarse pump leaves (laid out, its pulse dies ~0.3 ns short of lock at slow-cold) and
  overshoots the lock point by at most one step;
* fine, the bang-bang step that stays: 4-8 ps of 16-element delay per comparison.
The coarse and medium pumps are one-sided on purpose: a cold start is always "line too
fast", and an overshoot is taken back by the fine pump alone, so they cannot limit-cycle.

Measured on the way (kept as design notes):
* the arbiter on the raw edges handed the grant over when the winner's pulse ended inside
  the pump pulse (the line's pulses end 1-3 ns after their edges): the requests are latched;
* a gate with a skewed threshold (the NOR2 latch's is low) delays a slow edge more than a
  fast one, so tap16, 3 fF more loaded than the target, came 8 ps later through the latch
  at fast-hot: both inputs pass a buffer whose first inverter has its threshold near VDD/2;
* a gate added on one side of the fine path (ltb) moved the balance by ~8 ps; every gate
  on a fine-path node has its twin on the other side (`ICBD`, `IDL`);
* the coarse pulse of error - T_C formed in the detector died on its way to the pump (laid
  out, the coarse pump stopped 0.47 ns short of lock at slow-cold): the detector sends two
  levels, each a step per comparison, and the pump forms the pulse at its driver's input;
* two stacked coarse switches, each driven by one level, kicked the source node in every
  comparison (Cgd x 1.2 V, ~0.1 pC), and the source passed it into vcp near lock: one
  switch that moves only while the coarse pump acts;
* a pump source whose own source node is switched discharges that node into vcp between
  pulses; for a large source the delivered charge came out at a fifth of I x 2 ns at
  slow-cold: the medium source's gate was switched instead (vbp through a 16 um TG, or
  vdd); laid out, that source too gave too little at slow-cold, and the medium pump is now
  a switched capacitor (see "After layout");
* a single 40 um finger of the kit's pMOS model conducts less than a 16 um one (10.6
  against 48.9 uA at the same bias): wide sources are drawn as fingers (m).

## Benches and what they measure

All on the extracted line (lumped-C form; the RC-ladder form gives the same 16-element delay
within 1 %, tested). Before layout (stage `extracted`) the DLL's own cells are at schematic
level with the extracted replica (`egret_replica`, drawn by the line's generator); after
layout (stage `post_layout`, `benches/pex_dll.py`) the DLL is its own extraction (kit LVS
devices, lumped wiring capacitance, the replica inside) and every net between the blocks
carries its routing in the tile as extracted (`pex.with_tile_wiring`, docs/pex.md). CI
(`tests/test_dll.py`) runs the lock after layout at the short set; the lock before layout
runs in the flow (`make signoff`). The decks carry ngspice's `rshunt`
(1 Tohm to ground on every node: the pump's switched source nodes float while their
switches are open, and the slow-cold operating point found no solution without it; 1 pA per
volt is 8 uV over 1 ms on the hold node).

* **Lock** (`dll_lock`): hold node discharged (vctrl = vcp = 0), reference from 1 ns,
  calibrate at 5 ns. Per comparison the total error t(tap16) - t(tap0) - 2.0 ns (what the TDC
  sees) and the detector's error t(tap16) - t(target). Lock time: from the calibrate edge
  to the first comparison after which the total error stays within +-0.25 LSB (31.25 ps) for
  at least 16 comparisons (the row's `stay` condition, a count: 256 ns); the deck runs
  comparison by comparison (ngspice stop/resume), counts each launch once, and ends 16
  comparisons after lock, or at the horizon: the row's 2 us limit plus those 16 comparisons
  and one more (2.277 us), so a slow lock is told from no lock. Simulator tolerances reltol
  3e-4, trtol 1, 100 ps maximum step: the 16-element delay within 1 ps of a 5 ps-step run
  (default tolerances at 100 ps were 100 ps off). The "static error" is the mean over the 16
  confirming comparisons.
* **Reversed pump** (planted fault, a patch of the deck's `egret_dll` block): the same deck
  at typical, run past the healthy deck's end (its lock and 16 confirming comparisons). It
  fails for its own reason: from the first comparisons vctrl goes down (to -2.5 mV) where
  the healthy loop pulls it up, and no comparison comes inside the window.
* **Burst** (`dll_burst`): the reference stopped, the hold node at the lock voltage, the
  calibrate pulse, the burst timer's run to its end. Nothing in the circuit bounds the
  simulator's step while the timer ramps (0.3 mV/ns at typical): with a 1 us maximum step
  the end of the burst was jumped over (1.797 us instead of 2.222 us, and with the timer
  cleared by `idle` two or three bursts per calibrate, which was the 0.90 uW "hold power"
  of an earlier run). The testbench's event clock (`VEVT`, a pulse source that drives
  nothing) puts a simulator breakpoint every 25 ns over the burst window: the burst length
  then agrees with a 1 ns-breakpoint run within 0.1 ns. Gives the bursts per calibrate, the
  burst length and the end-of-burst margin t(tend falls) - t(done rises), before and after
  layout (the DLL extracted, the tile's routing on its nets).
* **Droop** (`dll_droop`): two histories per corner, the hold node started 5 mV below or
  above the lock voltage, one comparison with the reference running (up from below, down
  from above, so the detector's latches and the medium pump's gear latch end the burst as
  after a lock reached from that side), the reference then stopped, the burst's end, the
  switch opening, 1 ms of hold (the event clock over the burst window, a 1 us step after
  it); the start-event kick (line working as TDC in hold, 7 start pulses 16 ns apart, vctrl
  sampled at the same phase); the 16-element tuning slope at v_lock +- 10 mV. Droop = the
  largest excursion of the 16-element delay over the hold, the terms added by magnitude:
  |slope| x (|step| + largest |drift| + |kick| x 1e6 starts/s x 1 ms) / LSB; the row's
  figure is the larger history.
* **Power**: line + DLL while calibrating (the 16 locked comparisons) and in hold (the
  larger history; the two agree within 10 %, tested), averaged over one burst per ms.

Second methods (issue 17; `crosscheck` tables printed by the tests):

* **Lock judge** (`egret_taps/lock_judge.py`): each lock run's saved wave read from tap0,
  tap16 and the reference only. A comparison is a high phase of the reference that tap0
  carries (tap0 rises inside it and falls after it) in the launching phase (one reference
  period in four: one comparison per 16 ns); its total delay is tap16's next rising edge less
  tap0's; the rule is the row's, scanned forward. Held to the bench: the count of
  comparisons (exact), locked or not, the lock time (0.1 ns), the mean total delay in lock
  (0.5 ps) and where the deck's own stop rule ended the run (1 ns), at the three corners
  after layout and for the reversed pump (`tests/test_dll.py::test_lock_judge_agrees_with_the_lock_bench`;
  on stored edges with tap0 and tap16 swapped or the edges' direction swapped it fails:
  `tests/test_dll_second_methods.py`). In the run of commit 30a1b47 (`pytest tests/test_dll.py`) both find
  the same comparisons (32 / 48 / 32 and 38 for the fault) and the same total delay of each
  (to 1e-12 ps), the same lock (0.271 / 0.531 / 0.271 us; the judge's 15 ps shorter, timed
  from the calibrate pulse's 50 % point) and no lock for the fault.
* **Direct droop** (`egret_taps/droop_direct.py`, decks `dll_droop.direct_decks`): the
  16-element delay of one rising edge simulated (10 ps step, reltol 1e-4) at v_lock and at
  v_lock + dV, dV the larger history's droop voltage recomputed from the raw terms, against
  the figure (slope x volts); with a repeat of the second point (resolution), and v_lock -+ M
  dV (M dV about 10 mV: the curvature, and a magnified reading that still tells a factor of 2
  where the droop is down at the resolution). Allowed: 3 x the repeat, 2.5 % for the slope
  decks' 100 ps step (measured within 1.9 % of 10 ps decks), twice the curvature term.
  Commit 30a1b47 (`pytest tests/test_dll.py`): the figure 0.2931 / 0.0908 / 0.4340 LSB
  (typical / slow-cold / fast-hot) against 0.2933 / 0.0914 / 0.4427 LSB direct over dV
  (allowed +-0.018 / 0.009 / 0.015) and 0.2903 / 0.0914 / 0.4395 LSB from -+M dV (allowed
  +-0.008 / 0.003 / 0.012); `tests/test_dll.py::test_direct_droop_agrees_with_the_droop_figure`,
  and on stored numbers a doubled term or slope and the smaller history fail it
  (`tests/test_dll_second_methods.py`).

## Results (short set)

Generated by `python -m egret_taps.views.dll_note` from docs/dll_runs.json, the record of
the DLL tests' last run (`tests/test_dll.py` holds the record to its own run).

### Lock
<!-- dll-lock:begin -->
Commit 30a1b47, `pytest tests/test_dll.py` (DLL and line extracted, the tile's routing on the nets between them). Locked: >= 16 comparisons in a row inside +-0.25 LSB; a deck that has not locked runs to 2.277 us.

| figure | corner | stage | value | limit | margin | pass |
|---|---|---|---|---|---|---|
| lock time from cold start (us) | fast_hot | post-layout | 0.271 | <= 2 | +1.729 us | PASS |
| lock time from cold start (us) | slow_cold | post-layout | 0.531 | <= 2 | +1.469 us | PASS |
| lock time from cold start (us) | typical | post-layout | 0.271 | <= 2 | +1.729 us | PASS |

| corner | comparisons (in window) | vctrl at lock V | static error ps | dither p-p ps | detector offset ps | P calibrating uW (line + DLL) | bursts |
|---|---|---|---|---|---|---|---|
| fast_hot | 32 (17) | 0.992 | +12.7 | 26.3 | -5.2 | 1506 | 1 |
| slow_cold | 48 (16) | 0.380 | -4.9 | 7.5 | -10.7 | 576 | 1 |
| typical | 32 (16) | 0.684 | +10.2 | 24.4 | -3.3 | 962 | 1 |

Planted fault, charge pump reversed (typical, run to 0.62 us, past the healthy deck's end at 0.525 us): 38 comparisons, 0 inside the window, total error at most -1052 ps, vctrl between -2.5 and +0.4 mV (the healthy loop: 0.684 V at lock); locked: False.
<!-- dll-lock:end -->

### Hold
<!-- dll-hold:begin -->
| figure | corner | stage | value | limit | margin | pass |
|---|---|---|---|---|---|---|
| hold droop over 1 ms (LSB), locked from below | fast_hot | pre-layout | 0.434 | <= 0.5 | +0.066 LSB | PASS |
| hold droop over 1 ms (LSB), locked from below | slow_cold | pre-layout | 0.091 | <= 0.5 | +0.409 LSB | PASS |
| hold droop over 1 ms (LSB), locked from below | typical | pre-layout | 0.293 | <= 0.5 | +0.207 LSB | PASS |

Per history (the hold node started 5 mV below or above the lock voltage, 1 comparison(s), then the reference stopped): droop = |slope| x (|step| + largest drift + |kick| x 1e+06 starts/s x 1 ms).

| corner | history | bursts | burst us | end margin ns | step mV | drift mV (end) | largest drift mV | kick uV/start | slope ps/mV | droop LSB (step + drift + kick) | P hold nW | P average uW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_hot | above | 1 | 1.448 | 0.78 | +0.259 | +5.855 | 5.855 | +0.097 | 8.10 | 0.403 (0.017 + 0.379 + 0.006) | 1474.9 | 3.65 |
| fast_hot | below (judged) | 1 | 1.448 | 0.78 | +0.250 | +6.349 | 6.349 | +0.097 | 8.10 | 0.434 (0.016 + 0.412 + 0.006) | 1474.9 | 3.65 |
| slow_cold | above | 1 | 3.717 | 2.31 | +0.335 | +1.483 | 1.483 | +0.021 | 5.90 | 0.087 (0.016 + 0.070 + 0.001) | 3.9 | 2.14 |
| slow_cold | below (judged) | 1 | 3.717 | 2.31 | +0.332 | +1.571 | 1.571 | +0.021 | 5.90 | 0.091 (0.016 + 0.074 + 0.001) | 3.9 | 2.14 |
| typical | above | 1 | 2.217 | 1.13 | +0.227 | +3.044 | 3.044 | +0.033 | 10.81 | 0.286 (0.020 + 0.263 + 0.003) | 60.5 | 2.19 |
| typical | below (judged) | 1 | 2.217 | 1.14 | +0.233 | +3.124 | 3.124 | +0.033 | 10.81 | 0.293 (0.020 + 0.270 + 0.003) | 60.5 | 2.19 |
<!-- dll-hold:end -->

### End of the burst
<!-- dll-burst:begin -->
| figure | corner | stage | value | limit | margin | pass |
|---|---|---|---|---|---|---|
| end-of-burst margin (ns) | fast_hot | pre-layout | 0.781 | >= 0.3 | +0.481 ns | PASS |
| end-of-burst margin (ns) | slow_cold | pre-layout | 2.307 | >= 0.3 | +2.007 ns | PASS |
| end-of-burst margin (ns) | typical | pre-layout | 1.135 | >= 0.3 | +0.835 ns | PASS |
| end-of-burst margin (ns) | fast_hot | post-layout | 0.937 | >= 0.3 | +0.637 ns | PASS |
| end-of-burst margin (ns) | slow_cold | post-layout | 4.360 | >= 0.3 | +4.060 ns | PASS |
| end-of-burst margin (ns) | typical | post-layout | 1.774 | >= 0.3 | +1.474 ns | PASS |

| corner | stage | bursts per calibrate | burst length us |
|---|---|---|---|
| fast_hot | pre-layout | 1 | 1.4483 |
| slow_cold | pre-layout | 1 | 3.7173 |
| typical | pre-layout | 1 | 2.2172 |
| fast_hot | post-layout | 1 | 1.4406 |
| slow_cold | post-layout | 1 | 3.6702 |
| typical | post-layout | 1 | 2.1965 |
<!-- dll-burst:end -->

Seen in these runs:
* the burst is 1.45 us at fast-hot, 2.22 us at typical and 3.72 us at slow-cold (the timer's
  current follows the pump's rppd-referenced bias); at fast-hot it is shorter than the lock
  row's 2 us, five times the lock time there (0.271 us after layout);
* as `run` rises, the launch gate hands `lin` from `start` to the reference and lets part of
  a high phase through: ~0.3-0.5 ns at typical and fast-hot, 1.01 ns at slow-cold after
  layout; the detector is held cleared then (`wrst` high), no target edge and no pump pulse
  follow, and the benches do not count it as a launch (`_dll.launches`: a launch is lin high
  for three quarters of the reference's 2 ns high phase or more; with the earlier bound, a
  quarter period, the slow-cold pulse was counted as a 49th comparison, which the lock judge
  below found);
* the end-of-burst margin is smallest at fast-hot (0.78 ns pre-layout, 0.93 ns after
  layout), against 0.1 ns for the latch itself to settle.

The drift is upwards: the line's control pFETs' gate current (channel at VDD, gate at
vctrl) charges the held node. Since the tap buffers the fast-hot lock sits at 0.99 V, where
the tuning curve gives ~8 ps/mV and the gates leak more: the hold capacitor is 8 units of
71 um (~59 pF; the tile stays 297.5 um wide) and the replica's two control gates hang on
vcp (the keeper), not on the hold node. At fast-hot the hold power is real leakage (~1.5 uW,
most of it the DLL's). Since the medium pump is a capacitor, hold power is higher: 60 / 3.9 /
1475 nW (typical / slow-cold / fast-hot) against 28.4 / 1.5 / 1135 nW before. Its 60 um^2
gate stays precharged to VDD in hold and leaks through the oxide (26.7 nA at typical, 252 nA
at fast-hot: an operating point of the device alone, 32 and 333 nW, the whole difference); the
fix is to precharge it only while the pump is enabled (a series pMOS on `enb`) and to
ground it in hold. That is not done yet: it needs the DLL laid out, extracted and
re-simulated again.

![lock](img/dll_lock.png)

![droop](img/dll_droop.png)

## Hand model beside simulation

`egret_taps.analysis.hand.lock_time` (the element's hand tuning law; the fine pump as a
bang-bang step of I_fine x 2 ns, the coarse pump beyond T_C and `t_loss`, the part of its
pulse lost in the drivers; currents from the pump unit scaled by corner; the medium step
as the switched capacitor's charge C_med (VDD - max(vc, V_med)) until the first "too slow"
comparison), `steps_per_comparison` (each pump's charge per comparison and its step of the
16-element delay through the tuning slope at a control voltage) and `dither_step`. Its
point, and why the medium pump became a capacitor: far from lock the tuning curve is flat
(at vc = 0.3 V ~0.7 ps/mV at slow-cold in the hand law, 1-2.5 ps/mV in simulation), so a
step must be counted in millivolts, not picoseconds. A current source's step I x 2 ns
scales with the bias (0.66 x at ss) and with the width of the pulse that reaches it; a
capacitor's step C (VDD - vc) does neither, and it is largest exactly where the loop is
slowest (vc low) and smallest near the fast corners' lock (vc ~1 V). With the coarse pulse
0.3 ns shorter (what its drivers lost after layout at slow-cold) the hand model still locks
inside the row's limit at the short set (tests/test_hand_analysis.py). The measured fine
charges per pulse (29 / 22 fC up / down at typical, 18 / 13 at slow-cold, 43 / 34 at
fast-hot) are below the model's I_fine x 2 ns (35 fC at typical): the up branch's source
node recharges at every pulse.

## After layout

**Acquisition.** Laid out, the coarse pump's pulse dies in its drivers (a 240 um switch
gate behind two tapered inverters) once error - T_C is below ~0.3 ns: at slow-cold it
stopped ~0.33 ns short of lock at vctrl ~0.24 V, where the tuning curve is flat, and the
gate-switched current source that was the medium pump then (100 fC per comparison, 1.4 mV)
walked ~2 ps per comparison: not locked by 2 us (the issue "The DLL locks after extraction
at every slow corner"). The medium pump is now a switched capacitor (an nMOS gate of
60 um^2 precharged to VDD, dumped onto vcp by an 8 um transmission gate for every "too
fast" comparison until the first "too slow" one): 385 fC per comparison at slow-cold near
0.37 V (forced-vctrl bench, post-layout), ~6.5 mV on the hold capacitor, ~10-40 ps of
16-element delay per comparison on the flat part of the curve.

**Target and detector balance.** The target's replica drives its out (`tgt`) over ~6 fF of
wire in the DLL; each tap of the line drives ~13 fF of route in the tile (tap0 12.7 fF,
tap16 13.6 fF, docs/pex.md) through the same tap buffer, so the target came 12 / 21 / 31 ps
early at fast-hot / typical / slow-cold after extraction (forced-vctrl bench: t(target) -
t(tap0) - 2.0 ns), and the detector's balance (t16 - target where its decision flips) sat at
about -35 ps at slow-cold: the total error at balance was -66 ps there, outside the
+-31.25 ps window. A gate pair on `tgt` (nMOS to vss, pMOS to vdd, 0.5/0.42 um each: one
of them in inversion over each half of the swing) stands for the rest of a tap's route:
the replica's out then carries a tap's load, its tap buffer gives a tap's edge, and the
detector's two input buffers see the same edge. Tried on the way (emulated in the extracted
netlist, forced-vctrl bench): a further gate pair on the target's buffered copy `tgt_d` for
the tile's run of the buffered tap16 (~30 fF of wire against ~5 fF) moved the balance past
+20 ps at both corners with 1 um^2 per device, and by ~+5 ps with 0.25 um^2: the run is not
where the offset was; it is left out.

<!-- dll-slow:begin -->
Commit 3815f04, `python -m egret_taps.flow --set ss_low --only pex_dll` (DLL and line extracted, the tile's routing) and `python -m egret_taps.benches.dll_offset <corner> post_layout ...` (vctrl forced, one comparison read per voltage).

| figure | corner | stage | value | limit | margin | pass |
|---|---|---|---|---|---|---|
| lock time from cold start (us) | slow_cold | post-layout | 0.531 | <= 2 | +1.469 us | PASS |
| lock time from cold start (us) | ss_1.08V_27C | post-layout | 0.563 | <= 2 | +1.437 us | PASS |
| lock time from cold start (us) | ss_1.08V_85C | post-layout | 0.595 | <= 2 | +1.405 us | PASS |

| corner | comparisons (in window) | vctrl at lock V | static error ps | dither p-p ps | decision flips at total error ps | detector skew t16 - target ps |
|---|---|---|---|---|---|---|
| slow_cold | 49 (16) | 0.380 | -4.9 | 7.5 | -9.6 +- 4.2 | -15.5 +- 4.5 |
| ss_1.08V_27C | 50 (16) | 0.413 | +4.6 | 21.7 | -0.8 +- 3.7 | -9.2 +- 4.2 |
| ss_1.08V_85C | 52 (16) | 0.453 | +7.4 | 23.1 | +3.4 +- 4.4 | -7.7 +- 4.5 |
<!-- dll-slow:end -->

Seen after layout: near its balance the arbiter's decision is graded, not bang-bang (its
outputs stay near mid-rail for the read-out when the two requests come within ~10-20 ps:
forced-vctrl charges of +39, -1 and -8 fC at skews of -16, +1 and +20 ps at slow-cold); the
loop then stops moving inside that band (slow-cold: the total error held at -4 to -5 ps for
the 16 confirming comparisons). The deck is noiseless; a real arbiter would resolve such a
tie with its noise and dither by one fine step. The first earlier layout of the bang-bang
detector, before this change, settled with the total error at -11 / -1 ps (typical /
fast-hot), and not at all at slow-cold.

Tried and not kept: a "boost" pump (a second arbiter between L16C and the coarse comparison's
own target latch, a fixed ~0.24-0.9 pC step for every comparison beyond T_C, read out in the
pump pulse).  Pre-layout it locked at 0.267 / 0.607 / 0.283 us; laid out it moved the loop's
balance to +80 ps (typical) and +55 ps (fast-hot): the fine arbiter's decisions came out
shortened and mixed in the pump pulse (`up`/`dn` of 1.5-1.8 ns instead of 1.95), which the
forced-vctrl bench did not reproduce.

## Open for the next issues
* The lock's static error over the 45 sign-off corners and mismatch (the arbiter's balance
  under mismatch) is not yet simulated.
* At ss 1.08 V 85 degC the launch gate gives two short `lin` pulses as `run` rises slowly
  (0.3 and 0.46 ns, 11.4 and 14.0 ns after the start), against one at the short set; the
  detector is held cleared then and the lock is not disturbed.
