# The delay element `egret_element`

Schematic `xschem/egret_element.sch`, symbol `xschem/egret_element.sym`, pins
`in out vctrl vdd vss`. Non-inverting. Only `sg13_lv_nmos` / `sg13_lv_pmos` inside; the
sources and 5 fF loads live in the testbenches. The topology (control pFET `MCTL` in series
with the whole pull-up TG, `MSW` and `MPU_N`, so neither output state draws more than
leakage) and its hand analysis are in [analysis.md](analysis.md), section 1.
Vctrl = 0 V is the fastest setting and Vctrl = VDD the slowest (only the bleeder conducts).

## Sizes and why (L = 0.13 um unless noted)

The reasons are also written in the schematic. The first-cut sizes came from the hand
analysis; the benches below changed four of them. After parasitic extraction the element
failed two rows (minimum rising delay 72.0 ps, energy at ff 20.4 fJ), so the layout was
redrawn for the least wiring capacitance on `in`, `inb` and `out` ([layout.md](layout.md))
and the element was re-sized **on the extracted cell**: `python -m egret_taps.layout.element`
draws the layout at the trial sizes, runs the kit LVS against the overridden netlist,
extracts it (`egret_taps.pex`) and runs the quick delay and energy benches at the short PVT
set (`element.post_layout`, one change at a time in `element.STUDY`). `ng` in the schematic
is the number of fingers the layout draws (`element.check_fingers`), so the pre-layout
models take the folded source/drain areas.

| device | W [um] | earlier | reason (post-layout, tt unless noted) |
|---|---|---|---|
| MCTL (control pFET) | 12.0, ng 6 | 4.0 | the cheapest delay: its gate is on vctrl (static), so width costs no switched energy; 8 um: +1.9 ps. Its gate current droops the hold capacitor (hand model 0.17 LSB over 1 ms at 12 um, 0.08 at 4 um, limit 0.5); wider lowers the ratio at ff 85 C (node x shares its charge into out at Vctrl = VDD) |
| MSW (pull-up TG, pMOS) | 1.6, ng 2 | 1.6 (first cut 2.15) | its gate (on `inb`) and drain (on `out`) are the largest switched capacitance: 1.7 um gives -0.9 ps for +0.33 fJ at ff (3.2 % energy margin), 1.5 um +1.1 ps |
| MINV_N / MINV_P (select inverter) | 0.9, ng 2 / 0.15 | 0.9 / 0.3 (first cut 1.0 / 0.45) | skewed low so that `inb` falls early on a rising input. MINV_P 0.3: +1.2 ps and +0.37 fJ at ff (the next element's inverter conducts while its input crawls up the bleeder-limited tail at Vctrl = VDD), but -22 ps falling delay, which has no row. MINV_N 1.0: -1.0 ps, +0.31 fJ at ff |
| MBLEED (bleeder pFET, gate at vss) | 0.15, L 0.22 | L 0.18 (first cut 0.20) | bounds the maximum delay and so decides whether the line reaches 2.0 ns at ff 85 C: L 0.18 tops the extracted line out at 1.98 ns (no lock), L 0.22 locks it at Vctrl = 1.08 V; L 0.25 costs 18.00 fJ at ff (0.8 % margin), L 0.35 18.84 fJ (fails). The slower tail costs crowbar current in the next select inverter |
| MPU_N (pull-up TG, nMOS) | 0.15, source on x | source on vdd | fed from VDD it lifted out past VDD/2 without the control device: the slowest delay at ff was 96 ps (line max 1.22 ns pre-layout), so the DLL could not lock at fast-hot. Behind MCTL it is controlled like MSW (+0.3 ps at Vctrl = 0). Minimum width: 0.3 um gives +0.25 ps, +0.17 fJ at ff |
| MPD_N (pull-down TG, nMOS) | 0.15 | 0.15 (first cut 0.22) | minimum width: it still conducts while `inb` falls, fighting the rising edge |
| MPD_P (pull-down TG, pMOS) | 0.15, L 0.35 | L 0.13 (first cut 0.20) | on a falling input it pulls out down against the still-on pull-up until `inb` rises; L 0.13: -23 ps falling delay and -0.3 ps rising, but +0.6 fJ at tt and ff |

Sizing study on the extracted element (`python -m egret_taps.layout.element`, quick
benches, short PVT set; build/element/sizing/study.json):

| case | t_rise_min [ps] | t_fall [ps] | ratio tt/ss/ff | energy tt/ss/ff [fJ] | area [um^2] |
|---|---|---|---|---|---|
| schematic sizes | 58.56 | 265 | 3.70/4.42/3.22 | 12.97/10.38/17.25 | 33.2 |
| MCTL 8 (ng 4) | 60.50 | 265 | 4.13/4.62/3.76 | 13.00/10.38/17.43 | 30.5 |
| MSW 1.5 | 59.65 | 260 | 3.61/4.30/3.14 | 12.73/10.20/16.93 | 33.0 |
| MSW 1.7 | 57.63 | 270 | 3.80/4.54/3.29 | 13.20/10.55/17.58 | 33.5 |
| MINV_N 1.0 | 57.57 | 269 | 3.76/4.50/3.25 | 13.16/10.54/17.56 | 33.5 |
| MINV_P 0.3 | 59.78 | 243 | 3.76/4.45/3.30 | 13.17/10.48/17.62 | 33.2 |
| MBLEED L 0.16 | 58.55 | 265 | 3.46/4.16/3.01 | 12.95/10.38/17.07 | 33.1 |
| MBLEED L 0.20 | 58.58 | 265 | 3.92/4.66/3.40 | 12.99/10.38/17.43 | 33.4 |
| MPD_P L 0.13 | 58.30 | 242 | 3.69/4.41/3.21 | 13.58/10.73/17.81 | 33.2 |
| MPU_N 0.3 | 58.81 | 268 | 3.79/4.46/3.33 | 13.11/10.51/17.42 | 33.2 |

Second round, after the line issue found that the extracted line could not reach 2.0 ns
at fast-hot (1.98 ns at Vctrl = VDD with the sizes above): MPU_N moved onto x and the MCTL
row redrawn with vdd on the outer regions, x folded inside (same run, extracted, quick benches):

| case | t_rise_min [ps] | t_fall [ps] | ratio tt/ss/ff | energy tt/ss/ff [fJ] | area [um^2] | extracted line at ff |
|---|---|---|---|---|---|---|
| MPU_N on x, MBLEED L 0.18 | 58.94 | 265 | 4.08/4.72/3.69 | 12.95/10.40/17.32 | 33.2 | tops out at 1.98 ns |
| MBLEED L 0.22 (chosen) | 58.96 | 265 | 4.58/5.23/4.17 | 12.99/10.40/17.71 | 33.5 | lock at 1.08 V |
| MBLEED L 0.25 | 58.98 | 265 | 4.91/5.59/4.48 | 13.01/10.40/18.00 | 33.7 | lock at 1.06 V |
| MBLEED L 0.35 | 59.02 | 264 | 5.86/6.70/5.35 | 13.01/10.40/18.84 | 34.5 | |
| MBLEED L 0.50 | 59.07 | 262 | 7.05/8.17/6.50 | 12.93/10.41/19.81 | 35.5 | |
| L 0.25, MINV_P L 0.20 | 59.95 | 356 | 4.91/5.62/4.26 | 13.51/10.74/17.74 | 40.6 | |

At Vctrl = VDD the energy rises with the slowest delay, because the next select inverter
conducts while its input crawls up the bleeder-limited edge (ff, schematic: 18.2 fJ rising at
Vctrl = 0, 20.7 fJ at VDD). A weaker MINV_P cuts that current, but its longer gate adds input
capacitance and area. The remaining knob is the bleeder, and L 0.22 keeps a 2.4 % energy
margin at ff with the line locked. The schematic line (no wiring) still tops out at 1.58 ns
at ff, so the fast-hot lock is proven on the extracted line (tests/test_pex.py).

The two targets of the first post-layout round, t_rise_min <= 57 ps and 5 % energy margin at
every corner, pull against each other: every change that buys 1 ps (MSW 1.7, MINV_N 1.0)
costs ~0.3 fJ at ff. The sizes above keep the 5 % energy margin (5.0 % at ff) and reach
58.6 ps (1.4 ps inside the 60 ps row, 1.6 ps short of the 57 ps target).

## Benches

Every bench is an xschem testbench, netlisted headlessly (`egret_taps.xschem.netlist`).
Python adds the corner's `.lib` lines and parameters and writes the `.control` section; each
corner is one deck.

* `egret_element_tb_chain.sch`: an ideal pulse drives two real elements, then the DUT, then a
  real load element. There is 5 fF on every element output, and all elements share Vctrl,
  as they do in the line. The DUT has its own supply and control ammeters.
  * `egret_taps/benches/element_delay.py` measures the rising and falling delay (50 %-50 %,
    DUT input to output) in 13 steps from Vctrl = 0 to VDD. It gives `t_rise_min` (typical),
    `tuning_ratio` and `fall_shift` (every corner), and checks that the output swings fully
    at every Vctrl. It saves each point's v(dut_in), v(dut_out) beside the `.meas`:
    `egret_taps/delay_check.py` reads the delays again from those waveforms and recomputes the
    three figures (its own code, not the bench's), before and after layout; they agree with
    `.meas` to 0.05 fs at most (`tests/test_element.py`, `tests/test_pex.py`).
    `t_rise_min` and `tuning_ratio` are the rising edge, `fall_shift` the falling edge (each
    figure's note).
* `egret_element_tb_inv.sch` (from `egret_taps.schgen`) drives the DUT with inverters instead
  of two elements. The first is a plain inverter. The second has its pull-up starved by a pFET
  on Vctrl, with a bleeder, so the DUT's input slew follows Vctrl as it does in the line. The
  load is the same: the next element + 5 fF. At typical it gives the element-driven delays to
  +2.5 % rising and +1.0 % falling. The slews differ by up to +22 % rising and +3.8 % falling.
  A plain inverter there would give a 75 ps slew at every Vctrl and a tuning ratio of 3.04
  against 4.57 (`python -m egret_taps.delay_check --slew-study`).
  * `egret_taps/benches/element_energy.py` integrates VDD x (Q_vdd + Q_vctrl) of the DUT over
    a window around each edge, at Vctrl = 0, VDD/2 and VDD. Each edge is a figure of its own
    (parts 'rising edge' and 'falling edge'): its largest energy over the three points, no
    mean of the two. Two second methods run in the same deck (`egret_taps/energy_model.py`):
    a charge model per edge, sum of C dV over the nets the DUT keeps high from the two static
    operating points' PSP capacitances (the 5 fF load, the next element's input and, after
    extraction, the wiring included) plus the crowbar charge from the DUT's channel currents;
    and the period's supply charge, one integral of the saved current, against the two
    windows' sum. At the short PVT set the model lies 0.6..7.9 % above the bench (schematic;
    0.6..6.4 % extracted; tolerance 15 %), the period within 0.006 % (tolerance 0.05 %):
    `pytest tests/test_element.py::test_energy_per_edge`, commit named in the stored case
    `tests/cases/second_methods/energy_edge.json`.
* `egret_element_tb_line16.sch` is a line of 16 elements plus a single element, with the
  input held static low and then high, at Vctrl = 0, VDD/2 and VDD.
  `egret_taps/benches/element_leakage.py` reports the supply current (the worst case is the
  figure) and the current from the vctrl source. At Vctrl = 0, MCTL's gate current dominates
  the vctrl current; that current feeds the DLL's hold-droop budget.
* `egret_element_tb_noise.sch` holds the DUT input at the mid-transition bias;
  `egret_element_tb_jitter.sch` is the chain up to d2, which feeds four DUT slots through
  buffers (each slot adds its own noise source to a copy of d2), with a replica element
  loading d2 as the DUT does in the chain bench.
  `egret_taps/benches/element_jitter.py` works in five steps:
  1. `.noise` finds the unity-gain frequency f_u of the static case.
  2. A white source is sized over the decade below f_u, so that it reproduces the `.noise`
     output in that band. It is injected at the DUT input through a bench high-pass at f_u/10.
     The source is ngspice's TRRANDOM (a gaussian sample held for 8 ps), seeded with
     `setseed` right before the deck's only `tran`: the same seed gives the same samples
     run after run. TRNOISE cannot be seeded in ngspice-45 (its white samples come from a
     generator filled from the process id), which tests/test_jitter.py shows.
  3. A transient of the static case checks the band rms against `.noise`, giving the
     agreement ± its statistical uncertainty.
  4. The same source goes into each slot of the jitter bench with 50 pulses (25 in the quick
     form): the rising and falling jitter per element at minimum and maximum delay is the
     standard deviation of the d2 -> DUT-output delay over 200 (100) edges. In the chain
     bench, with the source in series between d2 and the DUT, the DUT's input capacitance
     pushed the noise into d2, the delay's trigger; the bench measures d2's own jitter
     (d1 -> d2) to show it is clean.
  5. Second method (`egret_taps/jitter_check.py`): noiseless transients of the same bench in
     which the source steps by ±10 mV at a time s from the edge and is held until the output
     has crossed give the delay's response g(s) to held source values; the jitter it predicts
     is sqrt(∫ S(f) |H(f)|² df), H the transform of -dg/ds and S the source's density. Each
     edge's jitter is held to it within 3 standard errors of N edges and 10 % for the model.
     For the figures and what the two methods gave, see the module docstrings and
     `tests/cases/second_methods/element_jitter.json`.

  Jitter has no spec row, so it appears only in `build/element/element_jitter_<set>.json`.

Figures, curves and the per-Vctrl data go to `build/element/*.json` and `build/figures/*.json`.
`make test` (`tests/test_element.py`) holds every figure against its row at typical,
slow-cold and fast-hot, and prints the tables. The test also plants a fault, MCTL at the
model's minimum width (`tests/faults/mctl_min_width.diff`, applied to a copy of the delay
bench's netlist), and fails unless the tuning-ratio row then fails at every corner.

## Delay against control (short PVT set, from `element_delay.figures`)

![delay vs control](img/element_delay_vs_vctrl.png)

The rising delay is flat up to Vctrl ~ 0.3-0.4 V. It steepens where MCTL leaves strong
inversion, and saturates where only the bleeder conducts. The falling delay does not move
with Vctrl (the pull-down path does not see it).

## Figures over corners (record of the runs for this issue; the datasheet regenerates them)

Project limits from `spec/egret_taps.yaml`; energy limit is 15 fJ x (VDD/1.2 V)^2.
Schematic (pre-layout): `element_delay.figures` (full sweep), `pytest tests/test_element.py`.

| figure | typical | slow_cold | fast_hot | limit | worst margin |
|---|---|---|---|---|---|
| rising delay at Vctrl = 0 [ps] | 45.6 | 75.9 | 30.5 | <= 60 (typical) | 14.4 ps |
| rising delay at Vctrl = VDD [ps] | 208.1 | 401.0 | 126.6 | | |
| tuning ratio | 4.57 | 5.28 | 4.15 | >= 3 | 1.15 (fast_hot) |
| falling delay [ps] | 208.2 | 332.9 | 158.3 | (no row) | |
| falling shift [%] | 0.18 | 0.36 | 0.32 | <= 10 | 9.6 |
| energy per edge, mean [fJ] | 10.34 | 8.14 | 14.24 | 15 / 12.15 / 18.15 | 3.9 fJ (fast_hot) |
| rising / falling edge at the worst Vctrl [fJ] | 14.89 / 5.78 | 11.63 / 4.65 | 20.72 / 7.75 | | |
| leakage, 16-element line [nA] | 4.79 | 0.54 | 167 | <= 20 (tt 27 C), <= 500 (ff 85 C) | 15.2 nA / 333 nA |
| vctrl current, 16 elements, worst Vctrl [nA] | 3.14 | 0.45 | 18.9 | (droop budget) | |

Post-layout (`pytest tests/test_pex.py`, quick benches on the extracted cell, RC):

| figure | typical | slow_cold | fast_hot | limit | margin |
|---|---|---|---|---|---|
| minimum rising delay [ps] | 58.96 | | | <= 60 | 1.04 ps (1.7 %) |
| tuning ratio | 4.58 | 5.23 | 4.17 | >= 3 | 1.17 (fast_hot) |
| falling shift [%] | 0.49 | 0.69 | 0.35 | <= 10 | 9.3 |
| energy per edge [fJ] | 12.99 | 10.40 | 17.71 | 15 / 12.15 / 18.15 | 13.4 / 14.4 / 2.4 % |
| leakage, 16-element line [nA] | 4.79 | | 166.9 | <= 20 / <= 500 | 15.2 / 333 |
| extracted 16-tap line: Vctrl at lock (2.0 ns) [V] | 0.716 | 0.409 | 1.081 | inside 0 .. VDD | 0.24 V below VDD (fast_hot) |

Magic's netlist of the first compact layout gave 59.0 ps (ours 58.6 ps then). Jitter (typical, 200 edges,
`python -m egret_taps.benches.element_jitter --store tests/cases/second_methods/element_jitter.json
--corners typical slow_cold fast_hot` at commit 0bb994b): rising 0.092 / 0.422 ps rms at minimum /
maximum delay (held-offset prediction 0.094 / 0.430), falling 0.161 / 0.148 ps rms (0.161 / 0.167).

Planted fault (MCTL at the model's minimum width, one finger): tuning ratio 2.19 / 2.05 /
2.31 (typical / slow-cold / fast-hot); the row fails at all three.

## Open points for the line and the DLL

* **The falling delay exceeds the locked rising delay.** At lock each element delays its
  rising edge by 125 ps (2 ns / 16), while the falling delay is 208 ps at typical and 333 ps
  at slow-cold before layout (265 ps at typical after extraction). Each element therefore
  widens a high pulse (and shortens the low phase) by t_fall - t_rise: about 1.3 ns over 16 elements at typical (2.2 ns
  extracted) and about 3.3 ns at slow-cold. At slow-cold that is more than
  the 2 ns high phase of a 250 MHz reference. The jitter bench ran into this with a 0.6 ns
  half period, where the pulse died after the two driver elements. The line and DLL benches
  need to check pulse survival, or give the line input a longer high phase.
  Extracted line at lock (tests/test_pex.py): a high pulse grows by 2.0 ns at typical,
  4.4 ns at slow-cold and 1.0 ns at fast-hot over the 16 taps. The DLL must compare rising
  edges only, and the line input needs a high phase that outlasts that growth.
* The vctrl current above is what the hold capacitor sees from the 16 elements.
