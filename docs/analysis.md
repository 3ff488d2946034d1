# egret-taps: hand analysis and milestone 1

The code is `egret_taps/analysis/hand.py` (models, one function per figure) fed by the
device characterisation benches `egret_taps/analysis/devices.py` (ngspice on the kit's PSP
models: currents, capacitances, leakage, Vth(Vsb), Pelgrom A_VT). `make analysis` runs the
model over the short PVT set, simulates the first-cut element at typical and writes the
comparison to `build/analysis/hand_report.md`; `tests/test_hand_analysis.py` holds every
prediction to the tolerance stated below. Numbers quoted in this page are the milestone-1
record (2026-12-16); current numbers are in the generated report.

## 1. Topology decision

The specification's element is a transmission-gate 2:1 mux: select = input, I0 = VDD, I1 = GND,
and the control voltage on one gate of the pull-up TG.

**Taken literally it draws static current.** If the pull-up TG's pFET has its gate at the
DC control voltage instead of at `inb`, then while the input is low the pull-down TG holds
the output at ground and that pFET still conducts from VDD:

    I_static = I_D,p(V_G = Vctrl, |V_DS| ~ VDD) * W

With the pull-up sized like ours (W = 2.15 um) at the lock point (Vctrl = 0.6 V at
typical) this is **54 uA per element, 0.87 mA for the 16-tap line**
(`hand.static_current_literal`), against a 20 nA leakage budget: four to five orders of
magnitude. The literal element is rejected.

**Two leakage-only alternatives keep the control pFET on the pull-up side:**

1. *Gate switched between VDD and Vctrl*: a driver whose low rail is the control node
   turns the pull-up pFET on to Vctrl and off to VDD. Each rising edge dumps
   `C_g (VDD - Vctrl)` from the pFET gate into the control node, and the gate is recharged
   from VDD, so the charge is never returned: at 16 elements and 250 MHz that is a **DC
   current of ~15 uA into the held node** (`hand.kick_gate_driven`), i.e. the hold capacitor
   would slew at 0.25 V/us. It needs a buffer with static current on the control node.
   Rejected.
2. *Control pFET in series within the pull-up branch* (chosen):

```
            VDD ----+-----------+
                    |           |
             MCTL  [p] g=vctrl [p] MBLEED g=vss
                    |           |
                    +---- x ----+--------------+
                    |                          |
             MSW   [p] g=inb   (TG pMOS half) [n] MPU_N  g=in       (TG nMOS half)
                    |                          |
   in --+-----------+------------ out ---------+
        |           |
        |    MPD_N [n] g=inb  MPD_P [p] g=in    (pull-down TG to VSS)
        |
        +-- MINV_N / MINV_P --> inb             (select inverter)
```

   The pull-up TG is MPU_N (gate `in`) in parallel with MSW (gate `inb`), exactly the mux's
   TG; the control pFET MCTL feeds the whole TG from VDD. (The first cut fed MPU_N straight
   from VDD. After layout that nMOS lifted `out` past VDD/2 on its own at ff 1.32 V 85 C,
   so the slowest element delay was 96 ps. The extracted line then topped out at 1.98 ns
   and could not lock to 2.0 ns. Behind MCTL, MPU_N is controlled like MSW; see
   element.md.) In either static state one device of every
   path is off, so the element draws leakage only. MCTL's source is VDD and its drain `x`
   returns to VDD every cycle: the control node sees only `C_gd * dV_x`, given back within
   the cycle (net zero charge, ripple 0.3 mV on the hold capacitor for 16 simultaneous
   edges, `hand.kick_series`). What remains on the held node is MCTL's gate tunnelling
   current (see droop).

   The bleeder MBLEED (0.15/0.22 um, gate at VSS) bounds the slowest delay at Vctrl = VDD
   and keeps the output full-swing at every corner (without it the output stalls near
   VDD - Vtn at slow-cold). It also sets the planted-fault behaviour the specification asks for:
   with MCTL shrunk to the minimum width (0.15 um) the controlled current no longer
   dominates the fixed paths (bleeder + MPU_N) and the tuning ratio collapses
   (simulated 5.2 -> 2.1 at typical).

   The control range is the full supply, 0 V (fastest) to VDD (slowest).

## 2. Models (hand.py)

Capacitances (per-um gate/drain capacitances averaged over a 0..VDD swing, measured):

    C_in  = C_g,n (W_MINV_N + W_MPU_N) + C_g,p (W_MINV_P + W_MPD_P)
    C_out = 5 fF + C_in(next) + C_d,p (W_MSW + W_MPD_P) + C_d,n (W_MPU_N + W_MPD_N)
    C_inb = C_g,p W_MSW + C_g,n W_MPD_N + C_d,n W_MINV_N + C_d,p W_MINV_P
    C_x   = C_d,p (f_fold W_MCTL + W_MBLEED + W_MSW) + C_d,n W_MPU_N
            f_fold = (z2/2)/z1 for an even number of MCTL fingers (x folded inside; z1, z2
            from the kit's model card, the model's own pre-layout drain area)

(a) Delays. The rising edge waits for the select inverter, then the output charges to
VDD/2 through the TG (MSW || MPU_N) in series with MCTL || MBLEED. Each bottleneck gets its
own time. First the TG charges `out` while MCTL holds x near VDD. Then x, precharged to VDD
while `out` was low, has shared its charge with `out`, and the two rise together on the
control devices' current:

    t_inv  = C_inb (VDD/2) / I_D,n(MINV_N)
    t_pull = C_out (VDD/2) / (I_MSW + I_MPU_N,avg) + max(0, (C_out + C_x) VDD/2 - C_x VDD) / (I_MCTL(Vc) + I_BLEED)
    t_rise = t_inv + (1 + k_s) t_pull
    t_fall = t_inv,r + (1 + k_s) C_out (VDD/2) / (I_MPD_N + I_MPD_P/2)

`k_s = 2/0.6 * (1/2 - (1 - Vt/VDD)/(1 + alpha)) = 0.35` is the alpha-power input-ramp term
(the input is the previous element's output); I_MCTL(Vc) is the measured pMOS I_D(V_G)
curve at |V_DS| = VDD/2 scaled by W/L; I_MPU_N,avg averages the nMOS passing VDD over
out = 0..VDD/2 with the measured Vth(Vsb).

(b) Tuning law. With an alpha-power control device, `I_MCTL = K (VDD - Vc - Vt)^alpha`,

    t(Vc)   = t_0 + tau I_ref / (K (VDD - Vc - Vt)^alpha + I_bl)
    dt/dVc  = alpha K tau I_ref (VDD - Vc - Vt)^(alpha-1) / (K (VDD - Vc - Vt)^alpha + I_bl)^2
    ratio   = t(VDD) / t(0)

(sympy, `hand.tuning_law_symbolic`; the numeric model uses the measured curve.) The slope
at the lock point (125 ps per element) sets the loop gain, the droop sensitivity and the
mismatch sensitivity.

(c) Leakage. Input low: MINV_N, MPU_N and MSW are off with |V_DS| = VDD; input high:
MINV_P, MPD_N, MPD_P. Per-um drain off-current (measured at W = 1 um) times width, plus
gate currents of the on devices; x 16 for the line (the tap multiplexer is added by the
line issue).

(d) Energy per edge. `E_rise = C_out VDD^2 + C_x dV_x VDD`, `E_fall = C_inb VDD^2`; crowbar
current is left out (the model is low by its share, see the comparison).

(e) DLL. Proportional single-edge phase detector: each reference period the pump runs for
the line's timing error, so `dVc = I_cp (T_total - 16 t(Vc)) / C_hold` per period; from a
cold start (Vc = 0, line fastest) iterate until the total delay is within 0.25 LSB. Per
cycle loop gain at lock `G = 16 (dt/dVc) I_cp / C_hold` (stable below 1; the first-order
loop settles in ~1/G periods). Hold droop over 1 ms:

    I_hold = 16 I_G,MCTL(V_lock) + I_switch        dV = I_hold * 1 ms / C_hold
    droop  = 16 (dt/dVc) dV / LSB

i.e. the change of the **total line delay** (the TDC's full scale) in LSB, which is the
error a code at the end of the line sees. (This is the milestone-1 model of a proportional
loop. The DLL as built since the post-layout rework is bang-bang: a fixed fine step
I_fine x 2 ns per comparison in the arbiter's direction, a proportional coarse pump beyond
T_C; `hand.lock_time` and `hand.dither_step` model that loop, docs/dll.md.) The gate current of MCTL (pMOS, S = D = B = VDD,
gate at V_lock) is measured against V_G; it grows ~10x from the lock point at typical to
the one at 85 C fast.

(f) DNL/INL. Each element's delay varies with Vth of MCTL (through gm/I at the lock
point), of MSW and of MINV_N (through alpha/(V_GS - Vt)); Pelgrom `sigma_Vt = A_VT/sqrt(WL)`
with the measured A_VT. DNL_k = t_k / LSB' - 1 with LSB' the mean tap delay (the DLL locks
the total), INL_k the running sum; expected worst over 30 sampled lines.

## 3. Hand analysis beside simulation (typical, first-cut element)

Tolerances the comparison is held to (`report.TOLERANCE`): rising delay 30 %, slowest
rising delay 35 % (node-x charge sharing as an instant step; the crowbar it meets is left out), tuning ratio 30 %, faulty-MCTL ratio
35 %, falling delay 40 % (contention with the pull-up still on and the slow inb edge left
out), rising-edge energy 30 %, falling-edge energy 45 % (crowbar in the select inverter left
out), mean energy 30 %, line leakage a factor 2.5 either way (`report.FACTOR`). At milestone 1 the model was low by 20 %
(t_rise_min 45.0 vs 56.6 ps), 25 % (t_rise_max), 6 % (ratio 4.89 vs 5.19), 20 % (fault
ratio 1.65 vs 2.07), 27 % (t_fall), 12 / 28 / 17 % (rising / falling / mean energy).
For the element as built (second sizing round: MPU_N on x, MBLEED L 0.22; `make analysis`),
the model with node x in the stack gives t_rise_min 36.9 vs 45.6 ps (-19 %), t_rise_max
144.6 vs 208.1 ps (-31 %), ratio 3.92 vs 4.57 (-14 %), fault ratio 1.97 vs 2.19 (-10 %),
t_fall +2 %, energies +2 / -12 / -2 %, and the line of 16's worst supply leakage 4.71 vs
4.79 nA (-2 %; worst at Vctrl = 0, where MCTL's gate current into the control source,
3.0 nA of the 4.7, adds to the off-state leakage; the model without it gave 1.68 nA, a
comparison that had silently not run: the report read a key no bench writes). It runs in
`tests/test_hand_analysis.py` (commit 4d9c8a4: hand 4.708 nA, simulated 4.7939 nA, -2 %), and the
simulated figure is itself held to the sum of the device currents of the 16 elements' supply at
the same operating point (4.7939 nA both ways; `egret_taps.devcurrents`, issue 17).

![tuning law](img/tuning_law_hand_vs_sim.png)

## 4. Milestone 1: the specification table

Decided from the analysis above and the first-cut simulation; the rows, limits and reasons
live in `spec/egret_taps.yaml` (the single source). Summary of the reasoning:

* **Minimum rising delay <= 60 ps (typical): confirmed.** A sizing sweep of the first-cut
  element with the specification's load (5 fF on every output) reached 51 ps at best, at the cost
  of energy; the chosen sizes give 56.6 ps.
* **Tuning ratio >= 3, every corner, control range 0..VDD: confirmed** (5.2-5.4 simulated).
* **Falling-delay shift <= 10 %: confirmed** (< 1 % simulated: the pull-down path does not
  see the control voltage).
* **Leakage <= 20 nA (27 C tt) and <= 500 nA (85 C fast): confirmed**, 85 C fast taken at
  ff and the top of the supply range (1.32 V): hand estimate 2.2 nA and 182 nA for the 16
  elements, the tap multiplexer to come.
* **Energy per edge <= 15 fJ.** *(History: this was the milestone-1 revision below. It is
  withdrawn by issue 13: a limit of the specification is never scaled or averaged. The row is
  the specification's 15 fJ, flat at every supply and corner, judged on the rising and on the falling
  edge each at its worst over the control range; where it fails, the figure is on
  `spec/unmet.yaml`.)* Milestone-1 text, kept as the record: **revised (definition and supply
  scaling, the limit value is kept).** Every term of the energy is a C V^2, and the specification's load alone costs
  `(5 fF + C_in) VDD^2 = 11.3 fJ` per rising edge at 1.2 V and 13.7 fJ at 1.32 V: a flat
  15 fJ over the +-10 % supply range is 21 % tighter at the top, so the limit scales as
  (VDD/1.2 V)^2 (18.2 fJ at 1.32 V). A sizing descent at typical
  (`python -m egret_taps.analysis.pareto`, plot below) found the lowest rising-edge energy
  meeting the 60 ps row at 14.0 fJ (58.6 ps, with a minimum-size pull-down): 7 % energy and
  2 % delay margin before any layout parasitic. The figure is therefore the mean of a rising
  and a falling edge (one input cycle's energy / 2, which is what sets the line's power at
  a given edge rate); both edges are reported beside it.

  ![energy vs delay](img/energy_delay_pareto.png)
* **DLL lock <= 2 us, all corners: confirmed** with I_cp = 200 uA and C_hold = 60 pF (hand
  model 0.9-1.5 us).
* **Hold droop <= 0.5 LSB over 1 ms, typical and 85 C fast: confirmed**, with droop defined
  on the total line delay (stricter than per element by 16x). It sizes the hold capacitor:
  the 16 control pFETs' gate current at the lock point (~0.4 nA at ff 1.32 V 85 C) needs
  C_hold >= ~50 pF; 60 pF of cap_cmim (~40 000 um^2) fits the 300 x 300 um tile.
* **DNL <= 0.5 LSB, INL <= 1 LSB (30 Monte Carlo samples): confirmed** (Pelgrom estimate
  sigma 1.5 ps per element, 0.012 LSB).
* **Element area <= 40 um^2, tile core <= 300 x 300 um: confirmed** (8.3 um of total device
  width; the hold capacitor dominates the tile).
