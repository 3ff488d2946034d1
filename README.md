# egret-taps

A timing tile for an impulse-radio wake-up receiver on IHP SG13G2 1.2 V CMOS: a
voltage-controlled delay element built from a transmission-gate 2:1 mux, sixteen of them
in the tapped line of a time-to-digital converter with a glitch-free thermometer-coded tap
multiplexer, and a single-edge DLL that calibrates the line in a short burst and holds its
control voltage on a cap_cmim.

On a fresh machine:

    make tile
    make test

`make tile` runs every bench at the typical corner (the element, the line and the DLL, before
and after extraction), prints every figure beside its limit and the specification's, and ends
by writing the hand-over set into `build/handover/typical/`: the tile's GDS and LEF, its
schematic (LVS) netlist and the extracted netlists, the figures, the plots and their data, the
datasheet of this run (`datasheet.md`, its plots in `img/`), and the run's failing figures
(`unmet_run.yaml`) beside the committed list (`spec_unmet.yaml`); `contents.txt` names every
file. It writes no tracked file. Its last lines name that folder and every failing figure (row,
corner, stage, value, limit) with "on the list" or "NOT on the list", and give the exit status
by CI's rule: 0 when every failing figure is a figure entry of `spec/unmet.yaml`, 1 when one is
not or a bench did not finish (its traceback in the folder's `errors/`), 2 for bad input, 3 when
no figure was judged. `make quick` runs the element and the line at typical on the schematic in
their short forms (delay, energy, leakage, taps, one glitch jump 0 -> 15 -> 0, six Monte Carlo
seeds) and writes `build/flow/typical_quick/`; the DLL, its droop and the extraction stay in
`make tile`. `SET=<PVT set>` and `ONLY=<bench,...>` choose the corners and the benches of both;
an unknown set, bench or make variable is an error listing the valid names, and a missing kit
one line naming the path tried. Progress: `bench k of n` with each bench's time in the last run
and the time left by those times, and a line per finished deck with the time left at the pace
of the decks done. `make test` is the test suite and the CI check (`.ci/run` runs it). Each
creates `.venv` and installs the Python dependencies from `pyproject.toml` on first use. `make
help` lists the other targets (`signoff`, `datasheet`, `views`, `unmet`, `release`, `analysis`,
`clean`); their times on 2 cores are under "Run time".

## What is not met: `spec/unmet.yaml`
One list holds everything the tile does not yet meet: every (row, corner, stage) that the
spec requires and that fails (with its figure, limit and margin), every row's PVT set that
nothing measures yet (the 45-corner sign-off), and every item of the specification that is not
built (`spec/items.yaml`: cells, the nine benches, the planted faults, the views, the
sign-off runs, the next release). `make test` computes the same list from its own run
(`egret_taps/unmet.py`; every bench test records its figures, `tests/test_unmet.py` runs
last) and fails if the committed list differs in any field (a value at the 4 digits it is
printed with); where CI and the sign-off report (`docs/signoff_report.yaml`, written by `make
signoff` and by a flow run given `--record`, e.g. `python -m egret_taps.flow --set ss_low
--only pex_dll --record`; `make tile` and `make quick` never write it) both measure a point,
the worse figure counts, and the entry names the run that showed it. A full session writes its ledger (figures, outcomes, the computed list, its commit
and whether the tree was clean) to `build/ledger/run.json`. `.ci/run` prints the list this
run computed and its difference to the committed one at its end, green or red, also when it
is stopped part way; `make unmet` prints the committed list any time. An unmet figure does
not turn CI red while it is on the list; a failure that is not on it does. `make release`
(`egret_taps/release.py`) recomputes the list from the last full run's ledger and refuses a
dirty tree, a ledger of another commit or of a partial or red run, any list but the committed
`spec/unmet.yaml`, a committed list that differs from the recomputed one, and any entry other
than a figure shown out of reach by three recorded attempts. The limits are the
specification's (`spec/egret_taps.yaml`, held against the specification's table in
`tests/fixtures/spec_table.md`, itself held line for line against the specification), at every
corner, never scaled or averaged. Gates are held to mutations: `tests/mutations/` holds
changes of the tree (an eased limit, a moved corner, min for max, a swallowed error, a release
gate that accepts a stray list) that tests/test_mutations.py applies to a copy of the
repository, where the tests each names must fail.

## Second methods: every reported figure computed twice
Each reported figure has a second, independent computation, and a check
(`egret_taps/crosscheck.py`) holds the two within a tolerance whose reason is written beside it
and which must tell a factor of 2 (`crosscheck.catches_factor_two`). Each check runs in `make test` on the
run CI already does and prints `figure | corner | stage | part | first method | value | second
method | value | difference | allowed | pass`; each also has tests on stored results
(`tests/cases/second_methods/`, each naming the command and commit that wrote it) where a
doubled value, swapped edges or inputs and min for max must fail it. They are items of
`spec/items.yaml` (kind `second_method`): one whose tests did not pass is on the list.

| figure | first method (the bench) | second method | where |
|---|---|---|---|
| minimum rising delay, tuning ratio, falling shift | `.meas` in the deck | the 50 % crossings of the same run's saved waveform (before and after layout); an inverter-driven bench at typical | `egret_taps/delay_check.py`, `xschem/egret_element_tb_inv.sch` |
| energy per edge (each edge) | supply and control charge integrated in each edge's window | a charge model (C x dV of every node from the operating point's capacitances, plus the crowbar charge); the whole period's energy against the two edges' sum | `egret_taps/energy_model.py` |
| leakage of the line | the supply ammeters | the sum of every transistor's terminal currents on the supply nets at the same operating point (per input state, control point and multiplexer code 0 / 15) | `egret_taps/devcurrents.py` |
| DLL lock time | the in-deck stop rule and `dll_lock.analyse` | an independent judge reading only tap0, tap16 and the reference | `egret_taps/lock_judge.py` |
| hold droop | slope x (step + drift + kick) | the 16-element delay simulated at v_lock and v_lock + the droop's voltage | `egret_taps/droop_direct.py` |
| DNL / INL | the Monte Carlo's tap delays | the Pelgrom estimate from the device areas; the Verilog model's code density of the same samples | `egret_taps/analysis/pelgrom_dnl.py`, `egret_taps/views/code_density.py` |
| jitter (no row) | seeded transient noise (TRRANDOM, fixed seeds) on a buffered bench | the delay's response to held source values integrated over the source's density | `egret_taps/jitter_check.py`, `xschem/egret_element_tb_jitter.sch` |
| element area, tile sides | the generator's bounding box | the written GDS read back, the LEF SIZE, the datasheet's figure | `egret_taps/layout/area_check.py` |

Saved waveforms are read by one reader, `egret_taps/wave.py`.

## Run time
Each target on 2 cores of this machine (`taskset` to 2 cores, `EGRET_WORKERS=2`, the existing
`.venv`, other jobs on the other cores), 2026-12-18:

| target | wall time on 2 cores | what took it |
|---|---|---|
| `make quick` | 2 min 45 s (commit 5eee315; 7 benches, 8 figures; 3 min 38 s and 4 min 46 s at 68395d7 and 7d13eba, when each line bench locked the line itself) | the line: DNL/INL 74 s (with the line's lock, which the glitch and taps benches reuse), the glitch jump 57 s, leakage 23 s; the element 10 s |
| `make tile` | 76 min 5 s (commit a7588b4; 15 benches, 19 figures, the hand-over set) | the DLL's lock before layout at typical 33 min (one deck, not locked by 2.277 us: a failing figure not on the list, exit 1), the extracted DLL's lock 17 min (7 min of it the extraction), the glitch bench 8.4 min, jitter 3.8 min (before its buffered bench and second method; not re-timed), DNL/INL 3.0 min, droop 2.4 min, the extracted line's taps 2.8 min |
| `make test` | 50 min 59 s (commit 6c22d8f, below; 66 min 33 s at c100e57, 57 min 23 s at 0564312) | the DLL tests: the lock fixture 18 min |
| `make analysis` | 31 s | |
| `make views` | 6 s | the tile's layout |
| `make datasheet`, `make unmet` | under 1 s | |
| `make signoff` | not timed end to end (below) | |
| `make pareto` | about 15 min on 8 cores (not timed on 2) | |

`make test` on a clean clone (`HOME=$(mktemp -d) bash .ci/run`), commit 6c22d8f, 2026-12-18:
1935 passed in 50 min 59 s on 2 cores (`taskset -c 6,7`, the other cores idle); the list the
run computed equals the committed spec/unmet.yaml. Its longest parts: the DLL's lock fixture
18 min (the reversed pump's deck runs during the 5 min extraction of the DLL and the tile,
which the post-layout decks need; its four lock decks 345-489 s of CPU each), the droop 4.4
min, the glitch bench 3.1 min, the Monte Carlo DNL/INL up to 1.9 min per corner. The commit
before (c100e57, issue 17's second methods, the reversed pump's deck after the extraction)
passed the same way in 66 min 33 s, its lock fixture 30 min (lock decks up to 788 s of CPU in
an earlier run beside other jobs: the machine's pace varies by tens of percent). From the
decks' CPU times, the second methods add an estimated 5-7 min on 2 cores (the droop's direct
delays 1.6 min, the Pelgrom sensitivity and the code density about 1.3 min, the jitter's
buffered bench and held-offset decks up to 1.4 min, the stored results and their mutations
about 1 min, the leakage's code 15 and device sums 0.2 min).
Earlier, commit 0564312, 2026-12-18:
1626 passed in 57 min 23 s on 2 cores (`taskset -c 6,7`; for its first 38 min a second clean
clone ran beside it on 4 cores and passed in 38 min 29 s, and a helper's simulations ran on
two more); the list the run computed equals the committed spec/unmet.yaml. Earlier:
commit 104b533,
2026-12-17: 557 passed in 57 min 11 s of wall time on 2 cores of this machine (`taskset -c
0,1`, so `nproc` and the worker count are 2; for its first 40 min a second clean clone ran
beside it on 4 other cores and passed in 40 min 34 s). The commit after the review mends
(f6f7ea2) passed the same way on 6 cores in 31 min 32 s and, beside it, on 2 cores
(`taskset -c 6,7`) in 48 min 44 s (557 passed each).
The DLL tests dominate: `tests/test_dll.py` runs the cold-start lock after layout at the
three corners (the DLL and line extracted, the tile's routing) and the reversed pump on the
DLL's schematic, four transistor-level decks of line + DLL of 0.53-0.79 us simulated each
(610-850 s of CPU per deck on this machine; the lock before layout runs in `make signoff`
only), then the hold droop from two histories at three corners and the burst before and
after layout. In the 2-core run that file's fixtures took 26 min (lock, with the extraction
of the DLL and the tile), 6 min (droop) and 2 min (burst); the next longest tests are the
multiplexer's glitch bench (3.5 min) and the Monte Carlo DNL/INL (2 min per corner). The
project's CI ran the suite of the previous landing in 69 min (4133 s), when the lock before
layout ran in `make test`.
The post-layout DLL lock at other corners (`benches/pex_dll.py`, 12-17 min of CPU per
corner) runs in the flow: `python -m egret_taps.flow --set ss_low --only pex_dll --record`
(ss, 1.08 V, -40/27/85 degC; `--record` keeps its figures in the sign-off report) took 20 min
on 3 workers.
`make signoff` (full PVT, Monte Carlo, DRC/LVS/PEX of every cell) has not been timed end to
end on this machine; its layout part (`egret_taps.layout.signoff`) takes about 6 min on 4
cores, and `flow --set short` (every bench at the three corners, pre- and post-layout) about
75 min on 6 cores.

## What is where (design notes)
| block | schematic | notes |
|---|---|---|
| delay element | `xschem/egret_element.sch` | `docs/element.md` |
| 16-tap line (with its tap buffers `egret_tapbuf`), tap multiplexer, control-bit driver | `xschem/egret_line16.sch`, `egret_tapbuf.sch`, `egret_tapmux.sch`, `egret_tapdrv.sch` | `docs/line.md` |
| DLL (sequencer, bang-bang detector, fine / medium / coarse pump, hold switch, cap_cmim, target replica `egret_replica`, end-of-line buffer `egret_t16buf`) | `xschem/egret_dll*.sch`, `egret_replica.sch`, `egret_t16buf.sch` (from `egret_taps/dll_cells.py`) | `docs/dll.md` |
| layout of every cell and the tile | `egret_taps/layout/` | `docs/layout.md` |
| extraction | `egret_taps/pex.py` | `docs/pex.md` |
| hand analysis | `egret_taps/analysis/` | `docs/analysis.md` |
| tile (line + multiplexer + driver + DLL + end-of-line buffer) | `xschem/egret_tile.sch` (from `egret_taps/tile_cells.py`) | `docs/layout.md` |
| hand-over views: LEF abstract, datasheet, Verilog model | `make tile` -> `build/handover/typical/` (GDS, LEF, netlists, figures, plots, datasheet, unmet list); `make views` -> `docs/egret_tile.lef`; `make datasheet` -> `docs/datasheet.md` and the plots of `docs/img` from `build/`; `verilog/` | `docs/verilog.md` |

## Requirements
Tools on PATH, each checked by `.ci/run`, which installs the Debian package where one is
missing (`apt-get update` once, only then) and stops with a message naming the tool where
no package serves (`CI_DRY_RUN=1 bash .ci/run` prints the apt-get commands instead and runs
no test):

| tool | used for | Debian package `.ci/run` installs |
|---|---|---|
| `ngspice`, loading the kit's OSDI models (the `osdi` lines of the kit's `.spiceinit`) | every simulation | `ngspice` (the OSDI files ship with the kit: missing ones stop the run) |
| `xschem` | netlists of every schematic | `xschem` |
| `klayout` | the kit's DRC and LVS scripts | `klayout` |
| `magic` | extraction cross-check (`egret_taps/pex.py`) | none in Debian 13: build Magic VLSI from its source |
| `iverilog`, `vvp` | the Verilog TDC model's bench | `iverilog` |
| `python3` with `venv` | `.venv` (`make venv`) | `python3-venv` |

A missing tool is an error naming it and its package (`egret_taps/tools.py`), never a skip.
The kit `ihp-sg13g2` under `$PDK_ROOT` (from the environment, else the Makefile's fallback
places; not found: `.ci/run` stops and says so); the Makefile sets `PDK=ihp-sg13g2` (the
machine's own `$PDK` may name another kit). `.ci/run` makes `~/.xschem` (an empty HOME has
none). Python packages (PyPI, by name, installed into `.venv` from `pyproject.toml`):
numpy, sympy, pytest, klayout (for `klayout.db`), matplotlib, PyYAML.

## Layout of the repository
| path | what |
|---|---|
| `spec/egret_taps.yaml` | the specification: its conditions, corner sections, PVT sets, the element's control range; per row the specification's limit, project limit, reason, conditions, parts and where it is judged (CI / sign-off, pre- / post-layout) |
| `spec/items.yaml` | every item of the specification that is built (cells, benches, views, planted faults, sign-off runs, next release) and the evidence that shows it |
| `spec/unmet.yaml` | what is not met, not measured or not built: the truth of the last full run (`make unmet`) |
| `egret_taps/unmet.py` | computes the unmet list from a run, compares it with `spec/unmet.yaml` |
| `egret_taps/release.py` | the `make release` gate: recomputes the list from the last full run's ledger |
| `tests/mutations/` | mutations of the tree that a gate must catch, applied to a copy by tests/test_mutations.py |
| `egret_taps/pdk.py` | everything that knows SG13G2: kit paths, corners and PVT sets (built from the spec), layers parsed from kit files |
| `egret_taps/wave.py` | the one reader of saved waveforms (`wrdata`) and their level crossings |
| `egret_taps/crosscheck.py` | a figure's two methods held together (`Check`, `table`, `require`) |
| `tests/cases/second_methods/` | stored results of the second methods (JSON; each names its command and commit) |
| `egret_taps/spice.py` | batch ngspice runner: run folders under `build/runs/`, parallel, parsed results, clear errors, a line per finished deck |
| `egret_taps/flow.py` | the driver of `make tile` and `make quick`: the benches, their tables, the ending and its exit status |
| `egret_taps/views/handover.py` | the hand-over folder of `make tile`; the refresh of `docs/img` from `build/` |
| `egret_taps/spec.py` | loads the table, judges figures, prints `figure | corner | stage | value | limit | spec | margin | pass` |
| `egret_taps/analysis/` | device characterisation benches and hand analysis (numpy, sympy) |
| `egret_taps/benches/` | one module per bench: deck template + pure post-processing |
| `egret_taps/layout/` | klayout.db primitives and cells |
| `xschem/` | schematics, symbols and testbenches |
| `docs/` | analysis report, datasheet, small plots |
| `tests/faults/` | the planted faults, one file each: a diff applied to a copy of a netlist, or a KLayout script that edits a copy of a GDS; the product has no fault switch |
| `build/` | everything generated (not in git) |
