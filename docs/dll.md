# The single-edge DLL (issue 5)

Schematics: `xschem/egret_dll*.sch`, written by `egret_taps/dll_cells.py` (the description
is the design; `tests/test_dll.py` checks that the committed schematics are the generated
ones and that xschem's netlist carries every described device with its W/L). Benches:
`egret_taps/benches/dll_lock.py`, `dll_droop.py` on one testbench `xschem/egret_dll_tb.sch`.
Devices: sg13_lv_nmos / sg13_lv_pmos, cap_cmim, rppd only; no kit cell, no ideal element in
the block (ideal sources in the testbench only).

## Architecture

| cell | what |
|---|---|
| `egret_dll_seq` | reference buffer and phase splitter, 2-bit Johnson counter on the reference's falling edges (one comparison per 16 ns), launch `lin` = reference high phase inside state 11, target `tgt_pre` = the following falling edge (2.0 ns later), window reset `wrst`, the fine pump's pulse `pls_b` (the reference high phase of state 01, 2 ns, 2 ns after the target), calibrate latch `run` (set by `cal`, reset by the burst timer), burst timer, non-overlapping hold-switch / keeper controls. While idle (hold) the launch gates pass the system's `start` to the line (`lin = start`): the line is the TDC's delay line. |
| `egret_replica` | the target's copy of the line's input end: two elements (R0 as D0, R1 as its load) and one tap buffer, laid out by the line's own generator (`layout/line16.py tapped_line`), so R0 sees what D0 sees. |
| `egret_t16buf` | two inverters (input 0.3/0.75 um, threshold near VDD/2); one copy on the detector's target input, one in the tile at the line's end on tap16 (the run to the detector hangs on it). |
| `egret_dll_pd` | **bang-bang detector**: tap16 and the target caught in two equal set/reset latches, a cross-coupled NAND3 arbiter on the latches (the lock point is its balance), the decision read out as `up` or `dn` during `pls_b`; a third latch on tap16 delayed by T_C (two inverters) against the target's latch gives the coarse levels `csa` (L16C set), `csb` (LT not set). |
| `egret_dll_cp` | fine pump: 0.3 unit up and down for the 2 ns pulse (29 / 22 fC at typical, 18 / 13 at slow-cold, 43 / 34 at fast-hot); medium pump: a gate-switched source of 5 fingers of 8/0.5 um, on for every `up` until the first `dn` of a burst (gear latch), 242 / 100 / 379 fC; coarse pump: 60 units, its pulse formed here from `csa` and `csb` (NAND2), on from tap16 + T_C to the target; rppd-referenced bias enabled by `run`, MOS decoupling on both bias nodes. |
| `egret_dll_hold` | hold transmission gate (40 um each device) between the pump node `vcp` and `vctrl`, and a keeper that ties `vcp` to a mid-rail node while holding. |
| `egret_dll` | the above, the replica, one NAND2-input pair on the target (the multiplexer's load on a tap), and the hold capacitor: 7 cap_cmim units of 70 x 70 um (~51 pF). |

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
* medium, a fixed step on every "too fast" decision until the first "too slow" one; it
  walks what the coarse pump leaves (its dead zone: ~0.1 ns at typical, ~0.2 ns at
  slow-cold) and overshoots the lock point by at most one step;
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
  slow-cold: the medium source's gate is switched instead (vbp through a 16 um TG, or vdd);
* a single 40 um finger of the kit's pMOS model conducts less than a 16 um one (10.6
  against 48.9 uA at the same bias): wide sources are drawn as fingers (m).

## Benches and what they measure

All on the extracted line (lumped-C form; the RC-ladder form gives the same 16-element delay
within 1 %, tested), with the replica elements XR / XRL extracted too; the DLL's own cells
at schematic level. At ff 1.32 V 85 C only the line as built reaches 2.0 ns (its wiring
counts), so a schematic-line lock bench would test a line that is not the one built.

* **Lock** (`dll_lock`): hold node discharged (vctrl = vcp = 0), reference from 1 ns,
  calibrate at 5 ns. Per comparison the total error t(tap16) - t(tap0) - 2.0 ns (what the TDC
  sees) and the detector's error t(tap16) - t(target). Lock time: from the calibrate edge
  to the first comparison after which the total error stays within +-0.25 LSB (31.25 ps);
  the deck runs comparison by comparison (ngspice stop/resume) and ends 6 comparisons after
  lock. Simulator tolerances reltol 3e-4, trtol 1, 100 ps maximum step: the 16-element delay
  within 1 ps of a 5 ps-step run (default tolerances at 100 ps were 100 ps off).
* **Droop** (`dll_droop`): the burst sequence with the hold node at the lock voltage and the
  reference stopped, the switch opening, then 1 ms of hold; the start-event kick (line
  working as TDC in hold, 13 starts 16 ns apart, vctrl sampled at the same phase); the
  16-element tuning slope at v_lock +- 10 mV. Droop = slope x (step + drift + kick x 1e6
  starts/s x 1 ms) / LSB.
* **Power**: line + DLL while calibrating (locked comparisons) and in hold, averaged over one
  burst per ms.

## Results (extracted line, short set)

See `build/dll/*.json` and the test output (`pytest -rA tests/test_dll.py`) for the figures
of the last run; the table below is the run of 2026-12-16.

| figure | typical | slow-cold | fast-hot | limit (project = brief) |
|---|---|---|---|---|
| lock time from cold start (us) | 0.202 | 0.446 | 0.218 | <= 2 |
| vctrl at lock (V) | 0.721 | 0.414 | 1.082 | |
| static total error after lock (ps) | +14.2 | +4.9 | -9.7 | window +-31.25 |
| detector offset (tap16 - target, ps) | +9.8 | -2.5 | -12.4 | |
| hold droop over 1 ms (LSB) | 0.294 | (sign-off) | 0.088 | <= 0.5 |
| burst length (us) | 1.87 | | 1.30 | |
| step at the switch opening (mV) | -0.05 | | +0.14 | |
| drift over 1 ms (mV) | +3.57 | | +3.78 | |
| kick per start event (uV) | +0.001 | | -0.16 | |
| 16-element tuning slope at lock (ps/mV) | 10.5 | | 2.9 | |
| power calibrating, line + DLL (uW) | 864 | | 1385 | |
| power in hold (nW) | 25.6 | | 1024 | |
| average power, one burst per ms (uW) | 1.64 | | 2.82 | |

The drift is upwards: the 18 control pFETs' gate current (channel at VDD, gate at vctrl)
charges the held node; the hold switch's leakage towards the keeper's mid-rail node is
smaller. The 1 MHz start rate of the kick term is the tile's stated operating condition in
hold (one TDC measurement per microsecond); at fast-hot the kick is -0.16 uV per start,
0.004 LSB at that rate.

![lock](img/dll_lock.png)

![droop](img/dll_droop.png)

## Hand model beside simulation

`egret_taps.analysis.hand.lock_time` (the element's hand tuning law, the pump currents of
the built pump scaled by corner, the detector's gain 2 inside the overlap and 1 outside,
coarse beyond T_C): 0.26 / 0.29 / 0.38 us at typical / slow-cold / fast-hot against the
simulated figures above. The hand model's tuning law is steeper than the extracted line at
slow-cold and flatter at fast-hot near lock (see docs/analysis.md), which is where the two
disagree most.

## Post-layout: the DLL extracted too (issue 7, open)

`pex.extract("egret_dll", lumped)` (kit LVS devices, the hold array as one cap_cmim with
m = 7, ~1900 parasitic capacitors) in the same lock bench (`stage="post_layout"`; in the
flow: `egret_taps.benches.pex_dll`, 15-20 min of CPU per corner). The tile's routes are not
in this deck (see "the tile's taps" below).

**First layout** (detector in netlist order, split over two rows; no output buffers):

| | typical | slow-cold | fast-hot |
|---|---|---|---|
| static total error t16 - t0 - 2.0 ns (ps) | +86 | -90 | +131 |
| target late against tap0 + 2.0 ns (ps) | +179 | +254 | +178 |

**Changes made** (both kept; pre-layout lock +10 / -2 / -2 ps, 0.19 / 0.30 / 0.17 us):
* launch `lin` and target `tgt_pre` leave the sequencer through equal buffer pairs
  (`OUT_BUF`), and so do the detector's `up`, `dn`, `up_c_b`;
* the timing-critical gates (detector, phase splitter, launch/target gates, the tap-load
  pair) are placed as one run in the first row beside the pump's inputs and the replica
  (`layout/dll.py` `CRIT_GATES`, `rows.block(anchor=...)`, tests/test_dll_layout.py).
  Extracted: `l16_1` 48 -> 18 fF, `dn_0` 58 -> 4 fF, `up`/`dn`/`up_c_b` 41-51 -> 12-14 fF,
  `tgt_pre` 16 -> 15 fF (behind a 2/4 um buffer now).

**Still failing** after these: the loop settles (no limit cycle) but off the window,
**+204 / +328 / +137 ps** at typical / slow-cold / fast-hot. Where the error comes from
(one comparison at a forced vctrl = 0.72 V, typical, edges after the launch in ps,
`build/runs/diag`):

| edge | schematic DLL | extracted DLL |
|---|---|---|
| target (tgt) | 2085 | 2157 |
| tap16 | 2088 | 2151 |
| tgt -> lt (latch set) / tap16 -> l16 | 176 / 191 | 423 / 395 |
| lt -> lt_1 / l16 -> l16_1 | 79 / 78 | 253 / 195 |
| overlap chain lt_1 -> lt_d / l16_1 -> l16_d | 180 / 170 | 584 / 485 |
| up / dn pulse at the pump's switch gates | 134 / 175 | 718 / 392 |
| net charge into vctrl per comparison | +20 fC | +239 fC |

So the detector's own paths are 2-3x slower once wired (the latch NOR2s are 0.3/0.6 um and
the overlap inverters 0.2/0.3 um, against 2-18 fF of wire per net), and the two sides are
no longer equal: the target side is ~90 ps slower through the latch and ~100 ps through the
overlap chain, which the up pulse pays twice (up - dn = 283 ps at equal inputs).

Tried, with the extracted netlist edited (build/runs/sweep) and, for the last one, laid out:
| change | typical | slow-cold | fast-hot |
|---|---|---|---|
| latch NOR2s and IDL/IDT x2 (x3) | +173 (+173) | +246 (+224) | +150 |
| overlap inverters x4 / x8, IDL/IDT x2 | +151 / +140 | +210 / +153 | +124 / +117 |
| tap16 and target paths interleaved gate by gate, latches 0.6/1.2, chain 0.8/1.2 (laid out) | +155 | +15 | +277 |

None passes at all three corners, and the last moved the pre-layout figure to +9 / -20 /
+34 ps (fast-hot outside the window), so the committed design is the one with the buffers
and the first placement. **The lock row fails after extraction.** Next:
* size and place the detector against `egret_taps.benches.dll_offset` (vctrl held at a few
  voltages, the charge per comparison interpolated to zero: the loop's static error in a
  few minutes per corner instead of a 6-20 min lock run; at typical pre-layout it predicts
  +18.8 ps from 0.70/0.72/0.74 V against +10.2 ps from the loop);
* make the two sides of the detector one mirrored cell (the same gates on both sides of a
  symmetry axis, the overlap chains as one block), so the wiring is equal by construction,
  not by ordering in a row;
* re-trim `T_OV_L_UP` on the post-layout figure, and check the pre-layout one stays inside.

**The tile's taps** (extraction of the whole tile, lumped): after the floorplan change
(line over the multiplexer) tap0..tap15 carry 8.8-12.0 fF, tap16 23.1 fF (its run to the
DLL's detector) and `lin` 6.1 fF; the benches allow 2 fF of wiring per tap (`CWIRE`). The
line's DNL/INL and the DLL lock should be re-run with each tap's tile capacitance in place
of `CWIRE` (tap16's extra ~13 fF slows the last element; its share of the DNL is not yet
simulated).

## Open for the next issues
* The post-layout failure above (issue 7), and the tile's tap loads in the line benches.
* The static error depends on the trim of the overlap chain (a few ps per 0.01 um); its
  spread over the sign-off corners and mismatch is not yet simulated.
* Hold power at typical: the flow run of this stop (`flow --set short`, with the output
  buffers) gives P_hold 2.65 uW and P_avg 4.43 uW at typical (slow-cold 1.1 nW, fast-hot
  1.12 uW), against 25.6 nW / 1.64 uW at typical at the previous stop. A hold deck run to
  10 us shows the DLL supply carrying 1.9 uA with the reference stopped and no node of a
  gate input at mid-rail; the path is not yet found (the row, P_avg < 20 uW, still passes).
