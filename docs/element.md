# The delay element `egret_element`

Schematic `xschem/egret_element.sch`, symbol `xschem/egret_element.sym`, pins
`in out vctrl vdd vss`. Non-inverting. Only `sg13_lv_nmos` / `sg13_lv_pmos` inside; the
sources and 5 fF loads live in the testbenches. The topology (control pFET `MCTL` in series
with the select pFET `MSW` of the pull-up TG, so neither output state draws more than
leakage) and its hand analysis are in [analysis.md](analysis.md), section 1.
Vctrl = 0 V is the fastest setting and Vctrl = VDD the slowest (only the bleeder conducts).

## Sizes and why (L = 0.13 um unless noted)

The reasons are also written in the schematic. The first-cut sizes came from the
hand analysis; four were changed after the benches below ran over the short PVT set.

| device | W [um] | first cut | reason |
|---|---|---|---|
| MCTL (control pFET) | 4.0 | 4.0 | wider gives a shorter minimum delay (4.5 um: -1 ps), but its gate leakage (~17 pA/um at Vctrl = 0) is what droops the DLL's hold capacitor |
| MSW (pull-up TG, pMOS) | 1.6 | 2.15 | its gate (on `inb`) and drain (on `out`) are the largest switched capacitance; the first-cut 2.15 um cost ~1.5 fJ per edge at typical for 2 ps |
| MINV_N / MINV_P (select inverter) | 0.9 / 0.3 | 1.0 / 0.45 | skewed low so that `inb` falls early on a rising input. With MINV_P = 0.45 the next element's inverter conducts while its input crawls up the bleeder-limited tail at Vctrl = VDD: 20.0 fJ at ff 1.32 V 85 C against 18.15 fJ. The cost is falling delay, which has no row |
| MBLEED (bleeder pFET, gate at vss) | 0.15, L 0.20 | same | bounds the maximum delay and keeps the output full swing at every corner; L = 0.13 gave a ratio of only 3.4 at ff 85 C |
| MPU_N (pull-up TG, nMOS) | 0.15 | same | minimum width: 0.3 um adds input capacitance for no gain (+0.6 ps, +0.2 fJ) |
| MPD_N / MPD_P (pull-down TG) | 0.15 / 0.15 | 0.22 / 0.20 | the falling delay is set by MINV_P charging `inb`, and MPD_N still conducts while `inb` falls, fighting the rising edge; at minimum width: -1 ps, -0.2 fJ |

The sizing studies ran through `egret_taps.xschem.element_subckt(overrides)`, the same hook
the planted fault uses, with the bench modules' `run(..., overrides=...)`.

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
    at every Vctrl.
  * `egret_taps/benches/element_energy.py` integrates VDD x (Q_vdd + Q_vctrl) of the DUT over
    a window around each edge, at Vctrl = 0, VDD/2 and VDD. The figure is the mean of the
    rising and falling edge at the worst Vctrl, and both edges are reported.
* `egret_element_tb_line16.sch` is a line of 16 elements plus a single element, with the
  input held static low and then high, at Vctrl = 0, VDD/2 and VDD.
  `egret_taps/benches/element_leakage.py` reports the supply current (the worst case is the
  figure) and the current from the vctrl source. At Vctrl = 0, MCTL's gate current dominates
  the vctrl current; that current feeds the DLL's hold-droop budget.
* `egret_element_tb_noise.sch` holds the DUT input at the mid-transition bias.
  `egret_taps/benches/element_jitter.py` works in four steps:
  1. `.noise` finds the unity-gain frequency f_u of the static case.
  2. A white trnoise source is sized over the decade below f_u, so that it reproduces the
     `.noise` output in that band. It is injected in series with the DUT input through a
     bench high-pass at f_u/10.
  3. A transient of the static case checks the band rms against `.noise`, giving the
     agreement ± its statistical uncertainty.
  4. The same source goes into the chain with 100 pulses, which gives the rising and falling
     jitter per element at minimum and maximum delay.

  Jitter has no spec row, so it appears only in `build/element/element_jitter_<set>.json`.

Figures, curves and the per-Vctrl data go to `build/element/*.json` and `build/figures/*.json`.
`make test` (`tests/test_element.py`) holds every figure against its row at typical,
slow-cold and fast-hot, and prints the tables. The test also plants a fault, MCTL at the
model's minimum width, and fails unless the tuning-ratio row then fails at every corner.

## Delay against control (short PVT set, from `element_delay.figures`)

![delay vs control](img/element_delay_vs_vctrl.png)

The rising delay is flat up to Vctrl ~ 0.3-0.4 V. It steepens where MCTL leaves strong
inversion, and saturates where only the bleeder conducts. The falling delay does not move
with Vctrl (the pull-down path does not see it).

## Figures over corners (record of the run for this issue; the datasheet regenerates them)

Project limits from `spec/egret_taps.yaml`; energy limit is 15 fJ x (VDD/1.2 V)^2.

| figure | typical | slow_cold | fast_hot | limit | worst margin |
|---|---|---|---|---|---|
| rising delay at Vctrl = 0 [ps] | 56.6 | 94.2 | 37.6 | <= 60 (typical) | 3.4 ps (5.7 %) |
| rising delay at Vctrl = VDD [ps] | 258.0 | 451.2 | 167.6 | | |
| tuning ratio | 4.56 | 4.79 | 4.46 | >= 3 | 1.46 (fast_hot) |
| falling delay [ps] | 190.6 | 317.5 | 136.3 | (no row) | |
| falling shift [%] | 0.54 | 0.36 | 0.79 | <= 10 | 9.2 |
| energy per edge, mean [fJ] | 11.78 | 9.28 | 16.25 | 15 / 12.15 / 18.15 | 1.9 fJ (fast_hot, 10 %) |
| rising / falling edge [fJ] | 15.95 / 7.61 | 12.45 / 6.10 | 22.51 / 9.99 | | |
| leakage, 16-element line [nA] | 2.69 | 0.25 | 142 | <= 20 (tt 27 C), <= 500 (ff 85 C) | 17.3 nA / 358 nA |
| leakage, single element [nA] | 0.168 | 0.014 | 8.9 | | |
| vctrl current, 16 elements, Vctrl = 0 / VDD/2 [nA] | 1.09 / 0.10 | 0.16 / 0.011 | 6.5 / 0.69 | (droop budget) | |
| jitter rising, min / max delay [ps rms] | 0.09 / 0.58 | 0.25 / 1.28 | 0.05 / 0.44 | (no row) | |
| jitter falling, min / max delay [ps rms] | 0.18 / 0.20 | 0.62 / 0.65 | 0.11 / 0.10 | | |
| static check: transient vs .noise, min / max delay | +3.0 / +1.8 % (±4-5 %) | +0.7 / +17 % (±10-11 %) | -1.1 / +2.2 % (±3-3.5 %) | | |

Planted fault (MCTL W = 0.15 um): tuning ratio 2.03 / 1.95 / 2.07. The row fails at all
three corners.

## Open points for the line and the DLL

* **The falling delay exceeds the locked rising delay.** At lock each element delays its
  rising edge by 125 ps (2 ns / 16), while the falling delay is 191 ps at typical and 318 ps
  at slow-cold. Each element therefore shortens a high pulse by t_fall - t_rise: about 1.1 ns
  over 16 elements at typical and about 3.1 ns at slow-cold. At slow-cold that is more than
  the 2 ns high phase of a 250 MHz reference. The jitter bench ran into this with a 0.6 ns
  half period, where the pulse died after the two driver elements. The line and DLL benches
  need to check pulse survival, or give the line input a longer high phase.
* The vctrl current above is what the hold capacitor sees from the 16 elements.
