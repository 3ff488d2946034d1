# egret-taps

A timing tile for an impulse-radio wake-up receiver on IHP SG13G2 1.2 V CMOS: a
voltage-controlled delay element built from a transmission-gate 2:1 mux, sixteen of them
in the tapped line of a time-to-digital converter with a glitch-free thermometer-coded tap
multiplexer, and a single-edge DLL that calibrates the line in a short burst and holds its
control voltage on a cap_cmim.

On a fresh machine:

    make tile
    make test

`make tile` builds and verifies what exists of the tile at the typical corner and prints
every figure beside its project limit and the brief's limit. `make test` is the test suite
and the CI check (`.ci/run` runs it). Both create `.venv` and install the Python
dependencies from `pyproject.toml` on first use. `make help` lists the other targets
(`quick`, `signoff`, `analysis`, `clean`).

## Run time
`make test` on a clean clone (`.ci/run`, tools pinned to 2 cores with `taskset -c 0,1`):
50 min wall time (238 passed), including creating `.venv` (measured 2026-12-16, with other
jobs on the remaining cores). The slowest part is the DLL's cold-start lock at three
corners plus the reversed-pump fault (four transistor-level decks of line + DLL), 12 min.
The post-layout DLL lock (`benches/pex_dll.py`, 15-20 min of CPU per corner) runs in the
flow (`make tile`, `make signoff`), not in `make test`.
`make signoff` (full PVT, Monte Carlo at the extreme corners, DRC/LVS/PEX of every cell) has
not been timed end to end on this machine; its layout part (`egret_taps.layout.signoff`)
takes about 6 min on 4 cores, and `flow --set short` (every bench at the three corners,
pre- and post-layout) about 75 min on 6 cores.

## What is where (design notes)
| block | schematic | notes |
|---|---|---|
| delay element | `xschem/egret_element.sch` | `docs/element.md` |
| 16-tap line (with its tap buffers `egret_tapbuf`), tap multiplexer, control-bit driver | `xschem/egret_line16.sch`, `egret_tapbuf.sch`, `egret_tapmux.sch`, `egret_tapdrv.sch` | `docs/line.md` |
| DLL (sequencer, bang-bang detector, fine / medium / boost / coarse pump, hold switch, cap_cmim, target replica `egret_replica`, end-of-line buffer `egret_t16buf`) | `xschem/egret_dll*.sch`, `egret_replica.sch`, `egret_t16buf.sch` (from `egret_taps/dll_cells.py`) | `docs/dll.md` |
| layout of every cell and the tile | `egret_taps/layout/` | `docs/layout.md` |
| extraction | `egret_taps/pex.py` | `docs/pex.md` |
| hand analysis | `egret_taps/analysis/` | `docs/analysis.md` |
| tile (line + multiplexer + driver + DLL + end-of-line buffer) | `xschem/egret_tile.sch` (from `egret_taps/tile_cells.py`) | `docs/layout.md` |
| hand-over views: LEF abstract, datasheet, Verilog model | `make views` -> `docs/egret_tile.lef`; `make datasheet` -> `docs/datasheet.md`; `verilog/` | `docs/verilog.md` |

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
| `spec/egret_taps.yaml` | the specification table: brief limit, project limit, status/reason, conditions, bench |
| `egret_taps/pdk.py` | everything that knows SG13G2: kit paths, corner sections, PVT sets, layers parsed from kit files |
| `egret_taps/spice.py` | batch ngspice runner: run folders under `build/runs/`, parallel, parsed results, clear errors |
| `egret_taps/spec.py` | loads the table, judges figures, prints `figure | corner | value | project limit | brief limit | margin | pass` |
| `egret_taps/analysis/` | device characterisation benches and hand analysis (numpy, sympy) |
| `egret_taps/benches/` | one module per bench: deck template + pure post-processing |
| `egret_taps/layout/` | klayout.db primitives and cells |
| `xschem/` | schematics, symbols and testbenches |
| `docs/` | analysis report, datasheet, small plots |
| `build/` | everything generated (not in git) |
