# The 16-tap line and the glitch-free tap multiplexer

Sources: `xschem/egret_line16.*`, `egret_tapmux.*`, `egret_tapdrv.*`, `egret_tm_*` (own gates), the
testbenches `egret_line_tb_taps.sch` and `egret_line_tb_glitch.sch`. All of them are written by
`python -m egret_taps.schgen` (a test checks that the committed files are what it writes).
Netlists come from `egret_taps.line`. Benches are in `egret_taps/benches/line_*.py` and tests are in
`tests/test_line.py`. Every number below comes from those runs. The figures are in
`build/line/*.json`, and the tables are printed by `pytest -rA tests/test_line.py` and
`python -m egret_taps.flow --only line_taps,line_dnl_inl,line_glitch,line_leakage`.

## Interfaces

| cell | pins (netlist order) |
|---|---|
| `egret_line16` | `in vctrl tap0 tap1 … tap16 vdd vss` |
| `egret_tapmux` | `tap0 … tap16 s0 … s15 t1 … t16 out clksw vdd vss` |
| `egret_tapdrv` | `b0 b1 b2 b3 clk s0 … s15 t1 … t16 vdd vss` (connect `clk` to the mux's `clksw`) |

The line is built as `in → D0 → n0 → E1 → n1 … E16 → n16 → D17`, and under every node a tap
buffer `egret_tapbuf` gives `tap_k` (two inverters, y = a). D0 and D17 are dummy elements.
Because of D0, E1 sees an edge that an element drove, and D17 loads n16 just as the next
element loads every other node. All 18 elements share `vctrl`. The line delay is
t(tap16) − t(tap0), which is 16 elements (plus 17 equal buffers), and the DLL locks it to
2.0 ns, so LSB = 125 ps.

**Why tap buffers.** Each node now carries its next element and one buffer input (0.4/1.0 µm
at L 0.3, ~4.5 fF of gate: with its short stub, the element's design load of the specification, next
element + 5 fF), whatever the tile routes from the tap. Before, the taps went unbuffered to
the multiplexer: extracted in the tile (`pex.tile_wiring`), the channel routing and the
multiplexer's own input wiring added 6.5-9.7 fF per tap, the line at Vctrl = 0 came to
2.007 ns at slow-cold (it could no longer be locked to 2.0 ns) and tap16's run to the DLL
(13 fF more) made the last step 0.92 LSB long. The buffers' second inverter (0.3/0.75 µm,
L 0.2) drives the route. Their leakage (5.4 nA each at ff 1.32 V 85 °C, worst state: the
first one's gate current, the second's off current) keeps the leakage row inside its limit
(0.4/1.0 µm at L 0.13 for the second: 537 nA in all); L 0.2 for the second, not 0.3, has
less gate current and 1.5x the drive: the routes' spread (8.4-11.6 fF in the tile, each tap
trunk as long as the longest) then moves the buffers' delays by less than ±9 ps.

Post-layout, in the tile (`pex_line` in the flow: the extracted line, each buffered tap
loaded by its route as extracted): locks at Vctrl 0.682 / 0.378 / 0.990 V, tap steps
112-134 / 108-137 / 116-133 ps, systematic DNL 0.10 / 0.13 / 0.08 LSB, INL 0.13 / 0.17 /
0.10 LSB (typical / slow-cold / fast-hot; with the second inverter at L 0.3 and the trunks
padded to 0.6 of the longest: DNL 0.18 / 0.22 / 0.15 LSB).

In the tile, each buffered tap carries:

- one NAND2 input of the multiplexer (0.42/0.42 µm);
- its route, 2 fF in the pre-layout benches (a bench capacitor), the tile's extracted
  routing in the post-layout ones (`pex.with_tile_wiring`).

## The multiplexer: pass / turn / post-turn on the taps

The multiplexer adapts the NAND-based glitch-free DCDL of the second reference paper. In the
DCDL, the forward chain carries the input to every cell. Here the forward signals are the line's
taps, which are always running. There are 17 cells, C0 to C16, and cell i sits on tap i. Each
cell has three NAND2 gates:

    g_i = NAND(tap_i, S_i)        turn (S=1): g = not tap;  pass (S=0): g = 1
    r_i = NAND(g_i, x_(i+1))      return chain, true polarity
    x_i = NAND(r_i, T_i)          post-turn (T=0): x = 1, blocks every cell beyond

In logic terms, r_i = tap_i OR r_(i+1) for a cell in turn, r_i = r_(i+1) for a cell in pass, and
a cell in post-turn feeds a 0 into the cell below it. The output is r_0, buffered by two
inverters. Code c runs from 0 to 15 and uses the states of Table I of the paper:

| cells | state | S | T |
|---|---|---|---|
| i < c | pass | 0 | 1 |
| i = c | turn | 1 | 1 |
| i = c+1 | post-turn | 1 | 0 |
| i > c+1 | turn | 1 | 1 |

So out = tap_c, delayed by the chain. S_16 and T_0 are tied high. Cell 16 exists so that code 15
has a post-turn cell (T_16) and so that tap16 carries the same single NAND input as every other
tap.

The insertion delay depends on the code, as in any NAND return-chain DCDL:
d(c) = d0 + c·2t_NAND. Measured, d(c) is 249 + 88·c ps at typical, 356 + 142·c ps at slow-cold,
and 191 + 63.5·c ps at fast-hot. It is linear to within 1 ps. As a result, the multiplexer's
output edge moves by LSB + 2t_NAND per code. The TDC's quantisation is the taps themselves
(bench 1 and 2 below), and the chain adds a known, linear offset on top.

### Which window, and why the order matters

The output is an OR of the taps of the cells in turn, up to the first post-turn cell.

- **All-low window.** While every involved tap and chain node is low, every intermediate
  set of cells gives 0, so any order of the S and T bits is glitch-free.
- **All-high window.** While every involved node is high, the output stays 1 only while the
  set holds at least one turn cell. If the set becomes empty, the output drops to 0: a glitch.

This multiplexer switches in the all-high window, which is where the paper's ordering matters.
The all-low window at the end of the line is short, because the element's falling delay is
longer than its rising delay (see below). The switch from code k to code h then needs:

1. First, the old post-turn cell k+1 goes back to turn (T_(k+1) rises). This only adds cells.
2. Next, the pass cells change. For h > k, S_k … S_(h−1) fall (turn → pass). For h < k,
   S_h … S_(k−1) rise (pass → turn).
3. Last, the new post-turn cell h+1 is set (T_(h+1) falls).

### Timing constraints (the paper's (1)–(2) and (5)–(8), in this design's gates)

The arrival times t_S and t_T are taken at the cell pins. t_g and t_x are the delays of the g
and x NANDs, about t_NAND each.

- **(1′) Increase, k → h with h > k.** x_(k+1) must fall before g_k rises:
  t_S,HL − t_T,LH > t_x − t_g ≈ 0. The design target is one t_NAND of margin, as in the paper's
  (1).
- **(2′) Decrease, h < k.** g_h must fall before x_(h+1) rises:
  t_T,HL − t_S,LH > t_g − t_x ≈ 0. The target is again one t_NAND of margin. The paper's (2) has
  −t_NAND because its T acts through one more gate. Here S and T act through the same number of
  NANDs, so T must **lead** S on its rising edge and **lag** S on its falling edge.
- **(W) Window.** Every control edge must fall between two limits:
  - it must come after the edge of the highest involved tap has run down the chain to the
    lowest involved cell: t_first > t_rise(tap_max) + (max − min)·2t_NAND;
  - it must come before the lowest involved tap falls: t_last < t_fall(tap_min).

The paper's clock-skew scheme (Fig. 2(b), t_NAND < Δ < 3t_NAND) cannot meet (1′) and (2′)
together here, because one skew Δ of S against T satisfies only one of them. The driver
therefore uses the paper's other option, different LH/HL delays (Fig. 2(a)), on T only. In
the list below, Q is the flip-flop output and t_dly is one delay stage (two inverters, W 0.15 µm,
L 0.6 µm):

- A_j = NOR(QB_(j−1), Q_(j−2)) = "cell j is post-turn", with Q_(−1) = 0 and Q_15 = 1.
- T_j = NAND(A_j, A_j delayed by t_dly). T rises (post-turn → turn) t_NOR + t_NAND after Q. It
  falls (turn → post-turn) t_NOR + t_dly + t_NAND after Q.
- S_i = Q_i delayed by t_dly.

So (1′) becomes t_dly − (t_NOR + t_NAND) > 0, and (2′) becomes t_NOR + t_NAND > 0 (always met,
with margin t_NOR + t_NAND). Together, these are the counterpart of the paper's (8):

    t_NOR + t_NAND  <  t_dly  <  (window) − (t_clk→Q + t_NOR + t_NAND)

### The driver (`egret_tapdrv`)

1. **Thermometer decoder.** The binary code b3…b0 becomes D_i = (c ≤ i) for i = 0 … 14
   (D_15 = 1, tied). The recursion is th_n[i] = ¬b_(n−1) ∧ th_(n−1)[i] for the lower half, and
   ¬b_(n−1) ∨ th_(n−1)[i−half] for the upper half. It is built from the project's own INV, NAND2
   and NOR2 gates. A test evaluates the netlisted gates for all 16 codes and checks the
   thermometer and the one-hot post-turn bits.
2. **Flip-flops.** There are 15 flip-flops. Each is a positive-edge, static master–slave
   flip-flop made of transmission gates, 22 transistors. As in the paper, the flip-flops also
   deglitch S and T. A glitch on A_j (from unequal clock-to-Q) is narrower than t_dly, so it
   cannot pull T low.
3. **Clock.** The clock is the multiplexer's `clksw`: tap16 through a replica of the longest
   return path (32 NAND2, cell-like loading) and an inverter. It rises when the input's rising
   edge has reached the end of the line *and* has run through a whole return chain, so every
   chain node is settled high. This is the paper's point: switch while the affected cells'
   inputs are stable. The code source must be synchronous, that is, stable around this edge. The
   benches change it in the input's low phase.

### Operating condition

The code may change in any input cycle whose high time covers t_clk plus the control sequence.
Measured from tap0's rising edge, t_clk is 3.53 ns at typical, 4.42 ns at slow-cold and 3.11 ns
at fast-hot. The control sequence (clock → last control edge) takes 0.32–0.36 ns at typical. The
glitch bench therefore uses an input high time of t_clk + ½(t_clk − 2 ns) + 0.3 ns, which is
4.6 / 5.9 / 4.0 ns. **At the DLL's 250 MHz, 50 % reference (2.0 ns high = the whole line), a
code change is not glitch-free.** Change the code while the line runs a wider pulse, or while
the input is stopped high.

## Results

### 1. Tap delays, line locked to 2.0 ns (`line_taps`, lock loop inside ngspice)

Schematic line with its tap buffers, every buffered tap loaded by one multiplexer input and
2 fF (run of 2026-12-16, `pytest -rA tests/test_line.py`):

| corner | Vctrl lock | t16 − t0 | LSB | tap step min/max | systematic DNL / INL | falling step | pulse growth tap0→tap16 |
|---|---|---|---|---|---|---|---|
| typical (tt 1.2 V 27 °C) | 0.7436 V | 2000.00 ps | 125.00 ps | 123.5 / 125.3 ps | 0.012 / 0.012 LSB | 199.8 ps | +1197 ps |
| slow_cold (ss 1.08 V −40 °C) | 0.4504 V | 1999.94 ps | 125.00 ps | 124.3 / 125.3 ps | 0.005 / 0.005 LSB | 315.7 ps | +3051 ps |
| fast_hot (ff 1.32 V 85 °C) | 1.1500 V | 2000.01 ps | 125.00 ps | 118.4 / 126.1 ps | 0.053 / 0.053 LSB | 150.8 ps | +412 ps |

With the buffers every element drives its design load, so the schematic line now locks at
fast-hot too (before, with no wiring, it topped out at 1.58 ns there and the fast-hot lock
was held on the extracted line only). The first and the last step are the odd ones: E1 is
driven by D0, which an ideal source drives; tap16's buffer is loaded by the end-of-line
buffer as well in the tile.

**Pulse growth.** The falling delay is not locked, and it exceeds the 125 ps rising delay at
lock. A high pulse therefore widens by 16·(t_fall − t_rise) along the line: 1.2 ns at typical
and 3.1 ns at slow-cold. The DLL compares rising edges only and launches one edge per 16 ns.

### 2. DNL / INL, Monte Carlo (`line_dnl_inl`, 30 seeds, typical, Vctrl at the nominal lock)

Mismatch comes from the kit's `mos_tt_mismatch` section. Every transistor gets its own agauss
draw at parse time, and `setseed N; reset` re-draws the whole circuit for each seed, with one
ngspice process per worker. DNL and INL use the end-point definition per sample, because the
DLL locks the total.

| figure | value | limit | margin |
|---|---|---|---|
| DNL, worst over 16 taps × 30 samples | 0.161 LSB | ≤ 0.5 LSB | +0.34 LSB |
| INL, worst | 0.171 LSB | ≤ 1 LSB | +0.83 LSB |

Statistics:

- σ of one tap step: 7.4 ps (3.8 ps before the tap buffers: each step now also carries the
  difference of two buffers' delays, L 0.3 inverters of 0.3-1.0 µm).
- σ(DNL) = 0.059 LSB.
- σ(INL) at the worst tap: 0.080 LSB.
- LSB′ = 125.30 ± 0.90 ps, so without the DLL the total would spread by σ ≈ 14 ps.

Plot: `docs/img/line_dnl_inl_mc.png`.

#### Second methods of DNL / INL (issue 17)

Two independent computations hold the Monte Carlo (`line_dnl_inl`) at every CI corner;
tests/test_line.py runs both on the session's own Monte Carlo
(`test_dnl_inl_pelgrom_crosscheck`, `test_dnl_inl_code_density_crosscheck`), and
tests/test_dnl_inl_second_methods.py holds them on stored results, where a doubled or halved
sigma, the least value for the largest, the taps in reverse order and two taps or two steps
swapped each fail. Figures below: `python -m egret_taps.benches.line_dnl_inl --fixture` at commit
f97f488 (the same numbers as CI's fixed seeds), rising edges, schematic.

**1. Pelgrom estimate** (`egret_taps/analysis/pelgrom_dnl.py`). σ(Vth) of every device of the
element and of the tap buffer is A_VT/√(m·W·L) with the kit's own coefficients (its mismatch
library: 3.9 mV·µm nMOS, 2.2 mV·µm pMOS). The step sensitivities come from one deck of four
transients at the corner's lock voltage (`line_dnl_inl.sensitivities`): a gate-offset source in
series with each device's gate shifts its threshold by ±2σ in one element / buffer, three devices
per slot in a Hadamard pattern, four slots (elements 2, 6, 10, 14) at once. Each device moves
the step before its element (its input load), its own, and the next two (its output edge); a
tap buffer moves its tap (the step before up, the next down). The covariance of the 16 steps
over the 18 elements and 17 buffers, the end-point DNL/INL linearised about the nominal steps,
and the bench's statistics as the mean of the same estimator over 4000 draws of 30 lines give:

| corner | statistic | Monte Carlo | Pelgrom | difference | allowed |
|---|---|---|---|---|---|
| typical | σ of all DNL | 0.0567 LSB | 0.0503 LSB | −11 % | 28 % |
| typical | largest per-tap σ(INL) | 0.0801 LSB | 0.0741 LSB | −7.5 % | 43 % |
| typical | rms over taps of σ(INL) | 0.0631 LSB | 0.0581 LSB | −7.8 % | 37 % |
| typical | σ of all steps | 7.16 ps | 6.35 ps | −11 % | 28 % |
| slow-cold | σ of all DNL | 0.0488 LSB | 0.0425 LSB | −13 % | 28 % |
| slow-cold | largest per-tap σ(INL) | 0.0657 LSB | 0.0629 LSB | −4.2 % | 42 % |
| slow-cold | rms over taps of σ(INL) | 0.0527 LSB | 0.0493 LSB | −6.5 % | 37 % |
| slow-cold | σ of all steps | 6.18 ps | 5.37 ps | −13 % | 28 % |
| fast-hot | σ of all DNL | 0.0818 LSB | 0.0692 LSB | −15 % | 28 % |
| fast-hot | largest per-tap σ(INL) | 0.1026 LSB | 0.1025 LSB | −0.1 % | 43 % |
| fast-hot | rms over taps of σ(INL) | 0.0898 LSB | 0.0801 LSB | −11 % | 38 % |
| fast-hot | σ of all steps | 10.39 ps | 8.74 ps | −16 % | 28 % |

The allowance is 3 × the statistic's own spread at 30 samples (3.6 % for the DNL and step
sigmas, 8.4-8.8 % for the largest tap's, 6.7-6.9 % for the rms) plus 17 % for what a
threshold-only estimate leaves out: the kit also draws each device's mobility and its W and L.
`python -m egret_taps.benches.line_dnl_inl --mismatch-study` (commit 9a23920) runs the Monte
Carlo with those three at 0: σ of the steps 6.20 / 5.15 / 8.73 ps at typical / slow-cold /
fast-hot, so the full kit gives 1.16 / 1.20 / 1.19 times the threshold-only spread (DNL 1.16 /
1.20 / 1.19), and the estimate stands within 1.025 / 1.043 / 1.002 of the threshold-only Monte
Carlo. `--footprint` (typical) checks what the Hadamard plan assumes: one device at a time,
every response outside the four steps read is below 1.7 % of the device's own (MCTL's step
three on), and the responses at elements 2, 8 and 14 agree within 0.8 % (MINV_N, MCTL, MAN)
and 4 % (MBP). The largest INL allowance cannot tell the estimate's least per-tap σ(INL) from
its largest (0.74 of it); taking the least in the estimate's code is caught exactly instead
(the estimator is held to the bench's `summarise` on the stored samples).

Where the spread comes from (typical, ps² of the step variance per device type, all instances):
the tap buffer's input nMOS MAN (0.4/0.3 µm, σ(Vth) 11 mV) 23.3, the element's select
inverter nMOS MINV_N 12.4 (it switches near threshold on the slow input edge: 0.31 ps/mV),
MCTL 2.5, the rest under 0.7 each; at fast-hot MAN 37 and MINV_N 25 of 76. One element's own
step: σ 3.9 / 3.1 / 5.6 ps. The tap buffer adds to two steps with opposite signs, which is why
the largest per-tap σ(INL) is only 1.4 times σ(DNL) (2 for independent steps).

**2. The Verilog model's code density** (`egret_taps/views/code_density.py`). Each Monte Carlo
sample's tap times become the model's tap delays (verilog/egret_tdc.v, its scale fixed at 1),
and its Icarus bench converts 1600 stops at the midpoints of equal bins over tap0 → tap16 (100
per code). DNL and INL from the code histogram are within one hit (0.01 LSB) and half a hit
(0.005 LSB) of the bench's, per code and sample: the figures over all 30 samples are 0.15 /
0.14 / 0.26 LSB (bench 0.153 / 0.142 / 0.253) for DNL and 0.17 / 0.16 / 0.27 LSB (bench 0.175 /
0.164 / 0.269) for INL at typical / slow-cold / fast-hot. The figures alone cannot see the taps
read in reverse order (worst |DNL| and |INL| stay); the per-code widths and transitions in ps
(one hit, 1.25 ps; half a hit) do.

CPU (one worker, on this machine with other jobs on it): the sensitivity decks 77 s for the
three corners, the code density 35 s (90 samples); the 30-seed Monte Carlo they reuse took
158-244 s per corner in the same session (`pytest tests/test_line.py -k dnl_inl`: 10 passed, 819 s
of CPU in all, the line's lock 129 s of it).

### 3. Glitch check (`line_glitch`)

Per cycle, the checks are:

- exactly one rising output edge;
- equal counts of 20 / 50 / 80 % crossings, so there is no runt pulse;
- no pulse under 250 ps (the stated minimum, 2 LSB);
- the rising edge on the path of the code in force, within 20 ps of the linear fit d(c).

The margins are measured from the S/T waveforms. Short form (tests; line with its tap
buffers, run of 2026-12-16):

| corner | changes | min pulse | (1′) m_order1 | (2′) m_order2 | (W) m_open | (W) m_close |
|---|---|---|---|---|---|---|
| typical | 8 | 1196 ps | 168 ps (15→0) | 122 ps (14→15) | 731 ps (15→0) | 389 ps (15→0) |
| slow_cold | 4 | 896 ps | 139 ps (15→0) | 216 ps (14→15) | 1105 ps (0→15) | 656 ps (15→0) |
| fast_hot | 4 | 1056 ps | 192 ps (15→14) | 83 ps (14→15) | 558 ps (15→0) | 184 ps (15→0) |

Full form (`python -m egret_taps.flow --set short --only line_glitch`): 38 changes per
corner, every single step up and down and the jumps 0↔15, 0→8, 8→15, 15→7, 7→12, 12→3, 3→0.
Its table of the line before the tap buffers is in the git history; it has not been re-run
with them.

The margins can be set against t_NAND, which is 44 / 71 / 32 ps (half the chain step):

- The worst order margin is (2′) at fast-hot: 83 ps = 2.6 t_NAND.
- The worst window margin is m_close at fast-hot: 301 ps.
- The narrowest output pulse is 932 ps, against the stated minimum of 250 ps.

**Planted fault** (`tests/faults/t_early.diff`, applied by tests/test_line.py to a copy of the glitch bench's netlist: T_j = NAND(A_j, A_j)). The new post-turn cell is
switched at once, before the pass cells have turned. At typical, on 0 → 15 → 0, the check finds
an extra rising edge and an 89 ps pulse, and m_order2 = −166 ps.
`test_planted_fault_post_turn_before_turn_is_caught` fails if the faulty driver passes.

### 4. Leakage (`line_leakage`; line + 2 dummies + multiplexer; worst of input low/high × Vctrl 0, VDD/2, VDD at code 0, code 15 beside)

| row | value | limit | margin | where (input, Vctrl, code) | line / mux there | input high's worst | code 15's worst (beside) | driver (beside) |
|---|---|---|---|---|---|---|---|---|
| leak_line_tt27 (tt 1.2 V 27 °C) | 10.43 nA | ≤ 20 nA | +9.57 nA | low, 0 V, 0 | 7.325 / 3.102 nA | 9.586 nA (0 V) | 10.42 nA (low, 0 V) | 8.49 nA |
| leak_line_ff85 (ff 1.32 V 85 °C) | 480.7 nA | ≤ 500 nA | +19.3 nA | low, 0 V, 0 | 283.4 / 197.2 nA | 343.7 nA (0 V) | 473.0 nA (low, 0 V) | 520 nA |

(Run: commit 4d9c8a4, `pytest tests/test_line.py::test_leakage_line_with_mux`, 2026-12-18; the
line with its tap buffers: they add ~120 nA at fast-hot, 7 nA each. The row's margin at fast-hot
is 4 %. The line and mux columns are the two ammeters at the worst point: they add up to the
figure.)

The bench's schematic holds the multiplexer's S/T bits on two ideal sources at code 0; the deck
gives each bit its own source and sets code 0 and code 15 in turn. The figure stays the worst at
code 0, and code 15 is printed beside it. Over all 16 codes (commit 94f4106,
`python -m egret_taps.benches.line_leakage --codes all`), the worst is code 0 at both corners.
The current falls by one step per code: at typical 10.427 → 10.417 nA (input low) and
9.586 → 8.986 nA (input high); at fast-hot 480.68 → 472.97 nA and 343.72 → 294.75 nA. Each code
moves one more cell from turn to pass. So the figure at code 0 is also the worst over codes.

**Second method** (`egret_taps.devcurrents`, issue 17). At each of the same operating points, the deck also
echoes the terminal currents of every transistor on the three supply nets, as PSP reports them
(`@n.<path>.nsg13_lv_nmos[ide|ige|ise|ibe]`, a pmos in the nmos sense, hence negated): 212 terminals
on vdd_line, 408 on vdd_mux and 611 on vdd_drv. The sum of those on a net is the net's current
counted a second way, and it is held to the ammeter at every point, for each part, for each input
state's worst and for the figure. Both count the same currents (KCL), so they agree to the printed digits
and the operating point's convergence: at most 4.3e-5 of the value (3.5e-4 nA of the driver's
8.25 nA at typical; 8e-4 nA of 473 nA at fast-hot). The allowed difference is 0.1 % (at least
1e-4 nA). Of the 10.43 nA at typical, 7.318 nA enter the line through drains/sources (the off
channels, and MCTL's gate current that leaves through the control pin) and 0.007 nA through the
n-well bulks. The multiplexer's 3.102 nA are 2.765 nA of drains/sources, 0.332 nA of gates tied to
its supply and 0.005 nA of bulks. `tests/test_leakage_second_method.py` tampers with the stored results
(`tests/cases/second_methods/leakage.json`): the best point reported as the worst, a factor of 2,
input low's current reported as input high's, the two ammeters swapped and a dropped point each
fail the check that names them.

The driver (15 flip-flops, decoder, delay stages) is not part of the row's definition. It can
be power-gated once the code is frozen. With the driver included, fast-hot would be 874 nA.

The operating point of line + multiplexer + driver with the input held high does not converge
with the kit models: gmin and source stepping fail. For that reason the driver's current is
measured only with the input low, where the driver's state does not depend on the line.

## Cost

On 2 workers, `tests/test_line.py` takes 7 min 06 s. That is:

- the lock loop for 3 corners: 68 s;
- the 30-seed Monte Carlo: 79 s;
- the glitch check for 3 corners: 210 s;
- the planted fault: 41 s;
- leakage: 28 s. Code 15 and the device currents (issue 17) add about 20 s of ngspice CPU time
  to its six decks (51-54 s before, 69-75 s after, each deck run alone on one core, two runs
  each, at 94f4106 against 77eed81). The line + mux decks go from 5.5-9.4 s to 9.0-12.8 s,
  three more operating points each; the device echoes cost about 1 s a deck.
