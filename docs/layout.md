# Layout

All layout is Python with `klayout.db`: the project's own primitives
(`egret_taps/layout/primitives.py`), a stick-style drawing layer on top of them
(`egret_taps/layout/stick.py`: diffusion strips with shared S/D regions, poly and
Metal1 pads, via landings), and one generator per cell.  No kit PCell and no kit cell is
used.  Rules come from the kit's DRC JSON and rule deck (`egret_taps/layout/rules.py`) and
layer numbers from the kit's `layers_def.drc`.  GDS, DRC and LVS databases are written to
`build/` only.

| cell | generator | schematic (LVS) |
|---|---|---|
| delay element | `egret_taps/layout/element.py` | `xschem/egret_element.sch` |
| 16-tap line with dummies | `egret_taps/layout/line16.py` | `xschem/egret_line16.sch` |
| tap multiplexer, control-bit driver | `egret_taps/layout/tapmux.py` (via `rows.py`) | `xschem/egret_tapmux.sch`, `xschem/egret_tapdrv.sch` |
| charge pump (in its guard ring), DLL | `egret_taps/layout/dll.py` (via `rows.py`) | `xschem/egret_dll_cp.sch`, `xschem/egret_dll.sch` |
| tile | `egret_taps/layout/tile.py` (`channel.py`, `fill.py`) | composed: the blocks' netlists + `tile.CONNECT` |

Helpers: `stick.py` (diffusion strips with shared S/D, poly/metal pads, via landings and
stacks), `rows.py` (transistor-level row placement and routing of a schematic),
`channel.py` (two-sided Metal4/Metal5 channel router between blocks), `fill.py` (filler
shapes for the tile's density rules), `guard_check.py` (the guard-ring check),
`signoff.py` (the sign-off runner).

## Checks

* DRC: the kit's `run_drc.py`, full deck (main and extra rules, pin, off-grid and angle
  checks), `--no_density` for cells; density only on the finished tile.
* LVS: the kit's `run_lvs.py` (flat, strict top-level ports) against the netlist that
  `egret_taps.xschem.netlist(<cell>, lvs=True)` writes from the schematic.  The kit reads
  W×M and L of each MOS (ng is not compared), and merges parallel fingers, so a device
  drawn in fingers matches the schematic's single device of the same total width.  On
  top of the kit's verdict, `signoff.device_totals_*` compare the total gate width per
  (model, L) of layout and schematic.
* `python -m egret_taps.layout.signoff [cell ...]` runs every cell on its own (one DRC
  per cell), writes `build/layout/signoff.json`; `--doc` rewrites the table below,
  `--views` the PNGs in `docs/img/`.
* CI (`tests/test_layout_cells.py`): one DRC run over an array holding the CI cells and
  a damaged copy of the element (the poly-space fault; markers attributed per cell), one
  LVS run per cell and per LVS fault.

## Delay element

![element](img/layout_egret_element.png)

Rows between a vss rail (bottom, over a p+ tie strip) and a vdd rail (top, over an n+
tie strip in the NWell): the nMOS row, the gap, the pMOS row and the MCTL row. The NWell,
the pSD, the rails and the vctrl Metal2 track span the full width, so elements abut on
their own width as pitch. `in` enters on the left and `out` leaves on the right on one
Metal2 track at the same height: in the line the out of one element touches the in of the
next. No Metal3 or above is used inside (the line and the tile put their Via2/Metal3
pick-ups on the element's tracks).

The layout is drawn for the least wiring capacitance on the switching nets `in`, `inb` and
`out` (their wiring cost 17 ps and 3.3 fJ at first; now 11.6 ps, see
[element.md](element.md) and [pex.md](pex.md)):

* nMOS row, one strip `vss|MINV_N|inb|MINV_N|vss|MPD_N|out|MPU_N|x`; pMOS row: MINV_P
  over the first MINV_N finger on one poly (`in`), MSW `x|MSW|out|MSW|x` with its first
  finger over MPD_N on one poly (`inb`, contacted in the gap from the inverter's drain
  column; the two MSW fingers joined above the row), and MPD_P under MSW's drain on
  MPU_N's poly (`in`), so one Metal1 column joins all four `out` drains.
* The gap carries one Metal2 track: `in` from the left edge to the inverter's contact and
  on to the MPU_N/MPD_P contact, `out` from a Metal1 bridge (over that contact) to the
  right edge.
* The two nets that live in the other row reach their columns right of MSW through
  their own diffusions continued sideways: MPD_P's source into a vss column (which also
  ties MBLEED's gate), MPU_N's source into an x column that rises into MBLEED's drain, the
  last region of the MCTL row. No supply line runs beside `out` or `inb`.
* The MCTL row is `vdd|MCTL|x|MCTL|vdd ... vdd|MBLEED|x`: vdd on the outer regions and x
  folded inside, the least junction on x (x shares its charge into `out` at Vctrl = VDD).
* MSW's drain and the inverter's drains keep one contact each (next to the gap); in the
  MCTL row the x contacts sit at the bottom of the fingers and the vdd contacts at the
  top, so the x and vdd Metal1 strips do not face each other; a Metal2 strap joins the x
  regions.

Device sizes are read from the element's xschem netlist, and each device is drawn in the
schematic's `ng` fingers (MINV_N and MSW 2, MCTL `ng` >= 2, the others 1;
`element.check_fingers`); the kit LVS compares total W and L.

## Line

![line](img/layout_egret_line16.png)

D0, E1…E16 and D17 abutted on the element pitch.  Node n<k> is picked up at the common edge
of element k and k+1 (Via2 on the in/out track) and taken down on a Metal3 stub to its tap
buffer right below the line (`layout/tapbuf.py`: two inverters in two diffusion columns, the
input contact and the ab contact in the gap, the output column's Via1..Via3 stack and a
Metal4 pin at the cell's bottom edge).  The buffers hang under the elements' vss rail and
take its p+ tie (they draw nothing above y = 0); placed on the element pitch, centred on
their stubs, they share their own vdd rail, n+ tie, NWell and pSD, and a Metal3 riser over
D17 (where no stub runs) joins that rail to the elements' vdd rail.  The pins tap<k> are the
buffers' Metal4 outputs.  D17's output is left open as in the schematic.  83.52 x 10.75 µm.

The DLL's target replica (`egret_replica`: R0, R1 and one tap buffer) is drawn by the same
function (`line16.tapped_line`), so R0's node carries the same stub, buffer and next element
as D0's.

## Tap multiplexer and driver: `rows.py`

The schematic's LVS netlist is flattened; each pMOS is paired with an nMOS of the same gate
net into a *slot* (poly joined on a spine in the middle of the row, a drain shared by the
pair joined by a Metal1 connector); wide devices are folded into fingers (and split into
parallel devices when longer than a row: the kit LVS merges both back).  Slots fill rows;
each terminal that needs a wire gets its own Metal2 column; each net one Metal3 trunk per
row, laid over the row itself (tracks assigned left-edge first); nets on several rows and
pins get a Metal4 vertical (pins end on the block's top or bottom edge).  Supplies: Metal1
rails over tie strips, two Metal2 straps left of the rows.  Nothing is hand-placed, so a
schematic change is picked up by the next run.

![mux](img/layout_egret_tapmux.png)
![driver](img/layout_egret_tapdrv.png)

## DLL and the charge pump's guard ring

The pump (`egret_dll_cp`) is a `rows.py` block with its rppd drawn below the rows (its ends
reach their nets through Metal4 drops), enclosed by a closed p+ guard ring (Activ + pSD +
Cont + Metal1, `primitives.guard_ring`) tied to vss by Via1 from the vss strap.  The DLL
(`egret_dll`) is a `rows.py` block of the sequencer, phase detector and hold switch, with
the pump, the replica elements and the small MIM cap (CCT) as macros in a band under the rows
(joined through Metal4 drops), and the hold capacitor as an array of cap_cmim units below
them, beside and not under any circuit (the kit notes report LVS trouble with MIM over
devices).  The MIM top plates are joined on TopMetal1 and brought to Metal5/Metal4 through
TopVia1 on an island; the Metal5 bottom plates are one vss plate.
The pump's devices fold into fingers of up to `dll.CP_WMAX` = 16 µm on rows of
`dll.CP_ROW_WIDTH` = 140 µm, each row only as tall as its own devices and the slots sorted
by height (`rows.block(per_row=True, pack=True)`); its MOS capacitors (source = drain =
rail) share slots p over n with split gates (each gate on its own poly spine in the unused
drain zone).  The hold array fills rows of about twice its height in units, the top row
partly (m = 7: 4 + 3), with no Metal5 where a unit is missing;
the replica elements sit right of the pump and take their supplies by Metal3 risers in the
gap between the two and Metal3 lines under the rows to the straps, so no wire crosses the
pump.  The LVS reference is the xschem netlist with the kit rppd symbol's `expr_eng( ... )`
value replaced by its number (`signoff.lvs_reference_text`): the kit reader splits a
device line at blanks; names, nets, W, L and m are untouched.

`guard_check.py` is the project's own check, geometric on the GDS: every gate
(Activ AND GatPoly) and every poly-resistor body of the pump cell must lie in the hole of
a closed p+ Activ ring (an Activ polygon with a hole, inside pSD, with contacts) whose net
(connectivity Activ minus poly, Cont, Metal1, Via1, Metal2 with the pin texts) is vss.
Tests, all on the real pump: the DLL as laid out passes; a copy of its GDS with the ring
deleted (planted fault c) fails; in-memory copies of the pump with the ring's tie vias
removed, with a gap cut in the ring, or with a transistor added outside it each fail.

![pump](img/layout_egret_dll_cp.png)
![dll](img/layout_egret_dll.png)

Sizes are read from the xschem netlist on every run: the coarse branch as it is now (NAND3
`NUC` to `up_c_b`, the dummy NAND3 `NUM`, the inverter `IWB`, the pump's two-stage coarse
driver, no down branch, no cap on the target) needed no generator change.

## Tile

Floorplan: the DLL at the lower left with its hold-capacitor array along the bottom;
driver and multiplexer in a column to the right, joined through channel A (s, t, clksw),
the multiplexer's top pins level with the DLL's top pins; the line on top, **right over
the multiplexer**, joined to the multiplexer's and the DLL's top pins through channel B
(tap0..tap16 straight down into the multiplexer's inputs; tap16 also to the DLL, lin ->
line in, vctrl; ref, cal, start, done leave at the left edge, out at the tile's right
edge).  The line's x is chosen by the generator for the least longest horizontal run
from a tap to its multiplexer input (the multiplexer takes its inputs in three groups,
about 9 µm apart, against the line's 4.64 µm pitch: the longest run is ~43 µm); its left
end (in) then lands over the DLL's lin pin.  `channel.py` routes each channel with Metal5
trunks and Metal4 stubs under the vertical constraints (facing stubs of two nets two
tracks apart).  Channel B's trunks are 3 channel pitches apart (1.23 µm: less coupling
between the taps), each tap trunk is as long as the longest one (`tile.TAP_TRUNK` = 1.0:
equal routes on the tap buffers), one of each pair of neighbouring multiplexer inputs
(0.41 µm apart) takes the lowest tracks, and the buffered tap16's run to the DLL (t16b)
has no trunk beside it on the two tracks above and below.

The end-of-line buffer `egret_t16buf` sits right of the line's end, between its rails (the
rails continued on Metal1 to the buffer's straps); its pins drop into channel B like the
line's: tap16 stays short, t16b carries the run to the DLL's detector.

Extracted (lumped, `pex.tile_wiring`, docs/pex.md): the tile's routing adds 8.4-11.6 fF to
each buffered tap (the multiplexer's internal input wiring included), 11.0 fF to tap16,
12.3 fF to t16b and 2.9 fF to lin.  Before the tap buffers the same routing (6.5-9.7 fF
with the trunks padded to 0.6 of the longest) hung on the elements' outputs.

Supplies: the DLL's Metal2 straps run the tile's height; the line's rails meet them
through 2 µm Metal1 buses along the top (vss below the line, vdd above it); the
multiplexer's and driver's straps join them above the capacitor array.

The tile schematic (`xschem/egret_tile.sch`) is generated from the connection table
`tile.CONNECT` (line in = DLL lin, driver clk = multiplexer clksw, tap16 to the multiplexer
and the end-of-line buffer, t16b to the DLL, vctrl shared) and is the LVS reference.  Density: `fill.py` adds filler
(Activ squares crossed by GatPoly strips with the GFil.j end cap, Metal1..4 squares,
TopMetal2 squares) aimed at the middle of each global density band; the tile's DRC runs
with the filler (filler rules) and once more with the density rules only.

![tile](img/layout_egret_tile.png)

(the view hides the filler layers; `--views` does so for every cell)

## Planted layout faults (tests/test_layout_cells.py)

Each fault is a KLayout Python script in `tests/faults/` that edits a *copy* of the GDS the
checks ran on; the layout code has no fault switch (`tests/test_planted_faults.py` holds
that). Each test asserts the reason it was planted for.

| fault | script, on a copy of | how it is planted | caught by |
|---|---|---|---|
| open control net | `open_vctrl_in_line.py`, the line | element E7 replaced by a copy of the element whose vctrl Metal2 track is cut on both sides of its Via1: the line's vctrl opens in three (D0..E6 on the pin, E7's gate alone, E8..D17) | LVS of the line fails: the unpaired pins are vctrl's, the devices connected otherwise are MCTLs alone (the one gate on vctrl), E7's among them |
| poly-to-poly space cut | `poly_space_in_element.py`, the element | a GatPoly tab on MBLEED's gate pad, 0.13 µm (Gat.b − 0.05) from MCTL's last finger, in the field (Gat.d from Activ, Gat.a tall) | DRC: Gat.b at the tab, no other marker in the array |
| short | `short_in_dll.py`, the DLL | a Metal4 bar joining the risers of cal and done at the DLL's top edge | LVS of the DLL fails: the pins cal and done are one layout net (shorted), and the devices connected otherwise are those with a terminal on cal (the sequencer's NOR2 inputs) |
| charge-pump guard ring deleted | `guard_ring_deleted.py`, the DLL | the ring instance removed from the pump cell | guard-ring check: no closed p+ ring in egret_dll_cp, the only problem; the pump's devices are all still found |

## LVS damage that LVS alone must catch (tests/test_lvs_damage.py)

The kit's LVS decks set no device-parameter tolerance for MOS (W, L), cap_cmim (area,
perimeter) or rppd (w, l; its R is not compared), so KLayout's relative 1e-6 applies
(`checks.LVS_PARAM_REL_TOL`, the one place the tests read it from; a test reads the kit's
decks and fails if they start setting one for these classes). On copies of the reference
netlists (`tests/faults/lvs_size_past_tolerance.py`): one size x (1 + 1.5e-6) fails (the
element's MSW W and L, the pump's MNCP_NA W and L, its RXRB w and l, the DLL's CXCT w) and
x (1 + 0.5e-6) matches, so each case sits just past the tolerance. The verdict names the
device and the parameter with both values, e.g. `device MSW (layout $6, sg13_lv_pmos): W
(width) layout 1.6 vs schematic 1.6000024 (relative 1.5e-06)`.

`in` and `out` swapped on the element's `.subckt` line (`tests/faults/lvs_port_swap.diff`)
fail the LVS of the line (the compare pairs taps k and 16-k: the verdict lists the pins
paired by topology, not by name) and of the tile (the verdict names the line's elements that
no longer pair, e.g. `LINE.D0 8 of 8`, and the net `LIN`). In the element's own LVS the same
swap matches: KLayout pairs a top cell's pins by name, so a swap on the top cell's own line
cannot change its compare; it is caught by every cell that instances the element.

A missing or unreadable `.lvsdb` and a log without an outcome are errors, never a verdict.

## Sign-off table

The full run (`--doc`, all seven cells, each with its own full DRC, LVS and, for the tile,
the density run) took 5 min 47 s wall on 4 cores (`EGRET_WORKERS=4`); the table's wall
times are per cell.

<!-- signoff-table:begin -->
Generated by `python -m egret_taps.layout.signoff --doc` (2026-12-16, 8 DRC workers).

| cell | bbox (um) | area (um^2) | DRC | LVS | devices | wall time (s) |
|---|---|---|---|---|---|---|
| egret_element | 4.64 x 7.23 | 33.5 | clean | match | 8 | 25 |
| egret_line16 | 83.52 x 10.75 | 897.4 | clean | match | 212 | 25 |
| egret_tapmux | 61.96 x 27.12 | 1680.4 | clean | match | 338 | 24 |
| egret_tapdrv | 82.35 x 43.21 | 3557.9 | clean | match | 698 | 22 |
| egret_dll_cp | 138.48 x 75.72 | 10485.7 | clean | match, guard ring ok | 52 | 23 |
| egret_dll | 295.78 x 243.12 | 71910.0 | clean | match, guard ring ok | 336 | 30 |
| egret_tile | 297.50 x 279.69 | 83209.3 | clean, density clean | match, guard ring ok | 1588 | 45 |
<!-- signoff-table:end -->

## Areas, three ways

The area rows' figures (`benches/layout_area.py`: the generator's own bounding box of the cell
it has just drawn) are held against three other readings (`egret_taps/layout/area_check.py`,
`tests/test_views.py::test_areas_three_ways` in CI): the cell written to GDS and read back by
klayout.db (every layer's flattened shapes, texts left out), the LEF SIZE (the tile's hand-over
LEF; the element has no hand-over LEF, so the same writer gives one of the element's cell for
the check, 1 ms) and the datasheet's per-corner table as the generator renders it from those
figures, parsed back. The element is compared as an area, the tile side by side, so a swap of
width and height fails (the sides differ by 1.23 µm; allowed 6 nm against the GDS and the LEF,
half a unit of the datasheet's fourth digit, 0.056 µm, against the datasheet). At commit
32c811d (`python -m egret_taps.layout.area_check --record`, stored in
`tests/cases/second_methods/areas.json`): element 33.524 µm² by the bench, the GDS and the LEF
(4.64 x 7.225 µm), 33.52 µm² in the datasheet; tile 297.5 x 298.73 µm by all three, 297.5 x
298.7 µm in the datasheet. `tests/test_area_crosscheck.py` swaps, doubles and stales those
stored figures and sees the checks concerned fail. The committed `docs/datasheet.md` is held
against the layout by `area_check.committed_datasheet_current` (an evidence check of the
datasheet item in `spec/items.yaml`).

## Hand-over views: LEF abstract and tile schematic

`make views` (`python -m egret_taps.views.lef --docs`) builds the tile with
`tile.tile()`, writes its LEF abstract to `build/views/egret_tile.lef` and the committed copy
`docs/egret_tile.lef` (`tests/test_views.py` fails when the copy no longer matches the
layout, so re-run `make views` after a layout change), and writes the summary below from the
committed LEF (a test holds the two equal).

<!-- lef-summary:begin -->
Written by `make views` from `docs/egret_tile.lef` (15.9 kB, 420 rectangles):

- `MACRO egret_tile`, `CLASS BLOCK`, `SIZE 297.5 BY 298.73` (µm): the cell's bounding box, fill included.  `ORIGIN 5.15 248.315` is minus the layout's lower-left corner, so a layout point (x, y) is (x + 5.15, y + 248.315) in the LEF.
- OBS on Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1, TopMetal2.

| pins | direction | layer | edge |
|---|---|---|---|
| vdd (POWER), vss (GROUND) | INOUT | Metal2 | top |
| b0, b1, b2, b3 | INPUT | Metal4 | bottom |
| ref, cal, start | INPUT | Metal5 | left |
| done | OUTPUT | Metal5 | left |
| out | OUTPUT | Metal5 | right |
<!-- lef-summary:end -->

- Pins: the top cell's labelled pin shapes (`metalN_pin` under a `metalN_text` label of
  the same name), one RECT each, on the LEF layer named like the kit layer (`metal4_pin`
  -> `Metal4`; names from the kit's `sg13g2_tech.lef`, layer numbers from `pdk.layers()`).
  Directions come from the blocks' symbols (`tile_cells.tile_pins()`).
- OBS on every routing layer the tile uses (Metal1..Metal5, TopMetal1, TopMetal2): the
  layer's drawn + filler area closed by 4 µm (gaps up to 8 µm between shapes are blocked:
  the fill leaves no room for a router's wire), minus the pin shapes and each pin's
  corridor to the nearest macro edge (the pin's own wire: the left and right pins sit
  0.15 µm inside the edge), cut into rectangles.  Cut layers carry no OBS.
- `views.lef.read_lef(text)` reads a macro LEF back (pure function); `views.lef.check()`
  compares it with the layout (size, every pin on its layer inside the macro and equal to
  the layout's pin shapes, pins reachable from the edge, OBS present).

The tile schematic `xschem/egret_tile.sch` / `.sym` is generated by
`python -m egret_taps.tile_cells` from `tile.CONNECT` (instances XLINE, XMUX, XDRV, XDLL
of the blocks' symbols, written by the same writer as the DLL cells).  The test checks
that the committed files equal the generated ones and that xschem's netlist of
`egret_tile` has the same pins, block instances and net connections as the reference
composed from `CONNECT` (`tile.tile_netlist(dll_text=...)`) and as `CONNECT` itself.
Since then the tile's LVS reference `tile.tile_netlist()` is xschem's LVS netlist of
`xschem/egret_tile.sch` (so the "no tile schematic" note in the Tile section above is
history); the tile LVS in `tests/test_layout_cells.py` matches against it.
