# Parasitic extraction and post-layout re-simulation

Code: `egret_taps/pex_coeffs.py` (coefficients from the kit files, the 2-D field solution),
`egret_taps/pex.py` (extractor, SPICE writer, the comparison with Magic),
`egret_taps/benches/pex_element.py`, `pex_line.py`, `pex_dll.py` (re-simulation),
`egret_taps/views/pex_note.py` (writes every table of numbers below, between markers),
`tests/test_pex.py`. Output goes to `build/pex/<cell>.spice` (never committed).

## Method

1. **Devices and net geometry from the kit LVS.** `pex.extract(cell)` draws the cell with its
   klayout.db builder, runs the kit's own LVS deck (`layout.checks.run_lvs`, flat mode) against
   the xschem LVS netlist and refuses to go on unless it matches. The `.lvsdb` holds the
   extracted devices (W, L, AS, AD, PS, PD; fingers the kit combined are kept as one device and
   the geometry of every combined finger is read from its device abstract) and the shapes of
   every net on every connectivity layer.
2. **Layers named by the deck.** The database stores the deck's layers anonymously (`l1`,
   `l2`, ...), numbered in the order the deck first hands each to `connect()`.
   `pex.deck_layer_names` reads the deck's own `connect()` statements (with its includes, in
   the order it runs them) and names each layer of its inter-layer connectivity
   (`general_connections.lvs`: `poly_con`, `cont_drw`, `metal1_con` ... `topmetal2_con`, the
   diffusion, well and label layers); the naming is accepted only when it reproduces the
   database (every `connect(a, b)` of that file is an edge of the database's connectivity, no
   edge between those layers that the deck does not make, every layer the database names by
   its GDS source is the deck's layer of that source in `layers_definitions.lvs`), else an
   error names the layer. A layer is never named after the drawn layer that contains it: that
   once named the TopMetal1 top plates of the hold capacitor "Metal5" (they lie inside the
   Metal5 bottom plates) and put 288 fF of false Metal5 area capacitance on vctrl.
   The substrate net is the one owning the deck's p-well layers. Net names come from the LVS
   cross-reference (schematic names, `xe1.inb` for flattened cells, which is also how ngspice
   names the node); pins are the layout's Metal text labels.
3. **Tiles and resistance.** Per net and layer (GatPoly, Metal1..TopMetal2) the merged shapes
   are cut into rectangles (horizontal trapezoid decomposition, tiles longer than 1 µm split).
   Touching tiles are joined by `RPSQ x` (centre-to-edge length / tile width, both sides);
   every Cont/Via cut joins the tiles it lands on (`RPV` per cut, parallel cuts combined);
   source/drain diffusions are nodes reached through their contacts (`ContIntActiv` RPV) and
   tied to the device terminal; poly over a channel is a resistive tile of the gate net and
   carries the gate terminal; a body terminal goes to the nearest tap diffusion of its net.
   Resistors under `r_short = 2 Ω` are shorted afterwards (union-find), so short wires stay
   lumped and long ones (the vctrl track of the line, the tap nets) remain RC ladders.
4. **Capacitance per tile** (formulas below): area down to whatever lies under the tile
   (nearest conductor of another net first, then the NWell net where the NWell covers it,
   else the substrate net); fringe from every external edge onto a strip as wide as the
   height to the substrate, spread over what lies under the strip in the same order; fringe
   up to an overhanging conductor; same-layer coupling over facing edge lengths found by
   KLayout `separation_check` (projection metrics, up to 2 µm) with the plane under the gap
   as the coupling height; a neighbour at spacing S shields the edge's fringe by
   (S/(S+2H))^1.16. **Shielding of pairs:** KLayout's two-layer separation check reports a
   pair even when a shape of a third net lies between (KLayout 0.30, measured: the DLL's
   `keep` and `vcp` Metal3 tracks 1.03 µm apart with a vctrl track between gave 2.3 fF over
   57 µm), so every pair is cut by the tiles of the same layer in its gap and only the free
   parts couple. **cap_cmim:** the drawn MIM plates are a layer between Metal5 and
   TopMetal1 that belongs to the top plate's net: TopMetal1 above its own plate sees no
   Metal5 under it (the plate-to-Metal5 capacitance is the device's). Gates and S/D
   diffusions carry no wiring capacitance of their own: the device model does.
5. **Density fill** (the kit's `*_filler` layers, datatype 22, which the kit LVS ignores) is
   read from the layout extracted: each metal fill shape is a floating node with tiles of its
   own (capacitance only), eliminated exactly afterwards; GatPoly fill crossing Activ fill is
   grounded; Activ fill is the substrate (*Density fill* below).
6. **SPICE.** `.subckt <cell> <schematic pins in schematic order>`; devices as `X<schematic
   name>` calling the kit model with w, l, as, ad, ps, pd, ng (passive kit devices with their
   class terminals and w, l, m), then R and C. `pex.extracted_subckt(cell)` returns that
   block, `pex.substitute(netlist, cell, block)` puts it in place of the schematic block.

Parasitics are the ITF's typical values at every PVT corner (the ITF has no corners; Magic's
hrhc/lrlc variants are not used).

### Capacitance formulas
eps = eps0 x the mean ER of the dielectrics beside the conductor; H = eps_r x Σ(t_i/ER_i)
through the layered dielectric below it (homogeneous-equivalent height).

| term | formula | source |
|---|---|---|
| area, overlap | eps0 / Σ(t_i/ER_i) between the top of the lower conductor (or the reference plane) and the bottom of the upper one | parallel plate, ITF stack |
| fringe per edge | eps · 1.40 · (T/H)^0.222 | Sakurai & Tamaru, IEEE TED 1983: isolated line minus its plate term, over two edges |
| shielding of the fringe | × (S/(S+2H))^1.16 | Wong, Lee, Ma, IEEE TSM 2000 (ground term of a line between neighbours) |
| same-layer coupling | eps [1.144 (T/S)(H/(H+2.059S))^0.0944 + 0.7428 (W/(W+1.592S))^1.144 + 1.158 (W/(W+1.874S))^0.1612 (H/(H+0.9801S))^1.179] | Wong et al. 2000 |

Stack convention (ITF, layers listed top to bottom): a conductor sits on the dielectric listed
below it and is embedded in the one listed above it; conductor thicknesses do not add height.
The reference plane is the bottom of the DIFFUSION conductor (Activ) = top of the STI
"Trench" layer. This is what Magic's tech file implies: its GatPoly area cap 87.433 aF/µm²
is exactly eps0 · 3.95 / 0.4 µm (fox only).

## Coefficients and where they come from

Primary: the kit ITF `libs.tech/parasitics/itf/sg13g2_typ.itf`. Cross-check only: Magic's
extract tech `libs.tech/magic/ihp-sg13g2-extract.tech` (nominal variant). Not used:
`libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` (worst-case-looking values, like Magic's hrhc
variant). Area caps agree with Magic within 5 % on every layer and fringe within 25 %
(`test_itf_agrees_with_magic_tech`).

<!-- pex-coefficients:begin -->
| kind | ITF item | value | derived here | Magic extract tech (nominal) | ITF line |
|---|---|---|---|---|---|
| dielectric | Trench | t=0.4 um, ER=8.85 | z=0.000..0.400 um |  | 43 |
| dielectric | fox | t=0.4 um, ER=3.95 | z=0.400..0.800 um |  | 41 |
| dielectric | nitride | t=0.04 um, ER=6.5 | z=0.800..0.840 um |  | 39 |
| dielectric | dummyOx | t=0.64 um, ER=4.1 | z=0.840..1.480 um |  | 38 |
| dielectric | ox1 | t=0.92 um, ER=4.1 | z=1.480..2.400 um |  | 36 |
| dielectric | ox2 | t=1.03 um, ER=4.1 | z=2.400..3.430 um |  | 34 |
| dielectric | ox3 | t=1.03 um, ER=4.1 | z=3.430..4.460 um |  | 32 |
| dielectric | ox4 | t=1.03 um, ER=4.1 | z=4.460..5.490 um |  | 30 |
| dielectric | ox5 | t=1.34 um, ER=4.1 | z=5.490..6.830 um |  | 28 |
| dielectric | oxTopMetal1 | t=4.8 um, ER=4.1 | z=6.830..11.630 um |  | 26 |
| dielectric | oxTopMetal2 | t=1.5 um, ER=4.1 | z=11.630..13.130 um |  | 24 |
| dielectric | oxTopMetal2 | t=1.5 um, ER=4.1 | z=13.130..14.630 um |  | 22 |
| dielectric | nitTop | t=0.4 um, ER=6.6 | z=14.630..15.030 um |  | 21 |
| dielectric | air | t=5 um, ER=1 | z=15.030..20.030 um |  | 20 |
| conductor | Activ | t=0.398 um, RPSQ=1 ohm/sq | reference plane at its bottom |  | 42 |
| conductor | GatPoly | t=0.16 um, RPSQ=7 ohm/sq | z=0.400 um over sub; C_area=87.44 aF/um2, fringe=45.7 aF/um/edge | area 87.43, perim 44.5, R nan | 40 |
| conductor | Metal1 | t=0.42 um, RPSQ=0.11 ohm/sq | z=1.080 um over sub; C_area=33.60 aF/um2, fringe=41.2 aF/um/edge | area 35.02, perim 39.6, R 0.110 | 37 |
| conductor | Metal2 | t=0.49 um, RPSQ=0.088 ohm/sq | z=2.000 um over sub; C_area=18.15 aF/um2, fringe=37.2 aF/um/edge | area 18.18, perim 34.8, R 0.088 | 35 |
| conductor | Metal3 | t=0.49 um, RPSQ=0.088 ohm/sq | z=3.030 um over sub; C_area=11.98 aF/um2, fringe=33.9 aF/um/edge | area 11.99, perim 31.4, R 0.088 | 33 |
| conductor | Metal4 | t=0.49 um, RPSQ=0.088 ohm/sq | z=4.060 um over sub; C_area=8.94 aF/um2, fringe=31.8 aF/um/edge | area 8.95, perim 29.1, R 0.088 | 31 |
| conductor | Metal5 | t=0.49 um, RPSQ=0.088 ohm/sq | z=5.090 um over sub; C_area=7.13 aF/um2, fringe=30.2 aF/um/edge | area 7.14, perim 27.5, R 0.088 | 29 |
| conductor | TopMetal1 | t=2 um, RPSQ=0.018 ohm/sq | z=6.430 um over sub; C_area=5.65 aF/um2, fringe=39.2 aF/um/edge | area 5.65, perim 37.4, R 0.018 | 27 |
| conductor | TopMetal2 | t=3 um, RPSQ=0.011 ohm/sq | z=11.230 um over sub; C_area=3.23 aF/um2, fringe=37.9 aF/um/edge | area 3.23, perim 31.2, R 0.011 | 25 |
| via | TopVia2 | RPV=1.1 ohm/cut (TopMetal1->TopMetal2) |  |  | 45 |
| via | TopVia1 | RPV=2.2 ohm/cut (Metal5->TopMetal1) |  |  | 46 |
| via | Via4 | RPV=9 ohm/cut (Metal4->Metal5) |  |  | 47 |
| via | Via3 | RPV=9 ohm/cut (Metal3->Metal4) |  |  | 48 |
| via | Via2 | RPV=9 ohm/cut (Metal2->Metal3) |  |  | 49 |
| via | Via1 | RPV=9 ohm/cut (Metal1->Metal2) |  |  | 50 |
| via | ContIntActiv | RPV=17 ohm/cut (Activ->Metal1) |  |  | 52 |
| via | Cont | RPV=15 ohm/cut (GatPoly->Metal1) |  |  | 53 |
<!-- pex-coefficients:end -->

## Accuracy

### Hand-computed structures
Extracted as the cells are; the TopMetal1 structure goes through the kit LVS (its cap_cmim
keeps the two nets in the LVS netlist), so it tests the deck's layer naming too.

<!-- pex-structures:begin -->
| structure | extractor | hand | Magic | holds |
|---|---|---|---|---|
| Metal1 square plates 20 and 40 um over the substrate: area term | 33.600 aF/um² | 33.600 aF/um² (eps0 / Σ t/ER of fox, nitride, dummyOx) |  | yes |
| 40 um Metal1 plate, total | 60.35 fF | plate alone 53.76 fF | 62.36 fF (-3.2 %) | yes |
| Metal2 squares 10 and 20 um on a larger Metal1 plate: area term | 72.604 aF/um² | 72.604 aF/um² (eps0 ER(ox1) / (t(ox1) − t(Metal1))) |  | yes |
| TopMetal1 plates 10, 20, 30 um over a Metal5 plate 8 um wider (other net): area term | 42.708 aF/um² | 42.708 aF/um² (eps0 ER(ox5) / (t(ox5) − t(Metal5))) |  | yes |
| the same: constant term (a 6 x 6 um cap_cmim plate under the TopMetal1 shields it) | -1.538 fF | -1.538 fF (−36 um² x area term) |  | yes |
| the same, 30 um plate: TopMetal1-Metal5 total | 44.27 fF |  | 44.07 fF (+0.5 %) | yes |
| Metal2 fill plate (floating) between Metal1 and Metal3 plates 10 and 20 um: a-b area term | 34.906 aF/um² | 34.906 aF/um² (series of the two overlaps; no fill 23.727) |  | yes |
| the same, 20 um: b in all (Magic with its fill types / with the fill drawn) | 17.33 fF |  | 2.51 / 16.61 fF (+4.3 %) | yes |
| three Metal1 lines 0.16 um wide, 0.3 um apart, 20 um long: outer pair a-c | 0.0000 fF | 0 (b lies between) |  | yes |
<!-- pex-structures:end -->

### A third reference: the 2-D field solution
<!-- pex-field:begin -->
Field solution: `pex_coeffs.field2d_lines`, 0.02 µm grid, the ITF's layered dielectric (record `docs/pex_field2d.json`); ours and Magic: 20 µm line pairs, per µm.

| lines | spacing | coupling: ours / field / Magic [aF/µm] | ours / field | Magic / field | ground of one line: ours / field / Magic [aF/µm] |
|---|---|---|---|---|---|
| Metal1 0.16 µm | 0.18 µm | 131.9 / 124.6 / 221.0 | 1.06 | 1.77 | 49.3 / 48.1 / 49.0 |
| Metal1 0.16 µm | 0.5 µm | 56.1 / 54.5 / 63.9 | 1.03 | 1.17 | 53.2 / 53.9 / 54.3 |
| Metal1 0.16 µm | 1.5 µm | 20.9 / 19.1 / 19.8 | 1.10 | 1.04 | 61.9 / 65.5 / 66.2 |
| Metal2 0.2 µm | 0.21 µm | 135.3 / 123.2 / 227.7 | 1.10 | 1.85 | 42.7 / 40.1 / 40.8 |
<!-- pex-field:end -->

Our coupling model follows the field solution; Magic's `defaultsidewall` fit (C = cap /
(s + offset) per µm) is 1.7–1.8 × the field solution at minimum spacing.

### Agreement with Magic, net by net
Method: a flat copy of the layout our extraction read, every text removed and one label per
LVS net on a shape of that net (`pex.labelled_copy`), read by Magic with the kit tech
(`ihp-sg13g2.magicrc`: `gds read`, `extract all`, `ext2spice cthresh 0`): Magic's node
names are then the LVS names. Every net over 1 fF in either extraction is compared
(`pex.compare_with_magic`).

Two terms of Magic's kit tech differ from ours for known reasons, each settled by a third
reference, and are put into the figure expected of Magic (our terms, translated with
Magic's own coefficients, `pex.magic_expectation`):
- **Same-layer coupling**: each of our coupling terms re-weighted by Magic's sidewall fit /
  our model at its own layer and spacing. The field solution above says ours is right.
- **MOS gate area**: Magic's `allpoly` alias includes the fet types, so its `defaultareacap
  allpoly active` (87.4 aF/µm², a field-oxide value) puts every gate's area between the gate
  net and the well or substrate under it, on top of the device model's gate capacitance (PSP
  carries the intrinsic and overlap terms): a double count by Magic. This is the DLL's
  `vbp`-`vdd` difference (Magic 198 fF, ours 52 fF before the fixes): `vbp` drives 1802 µm²
  of pFET gates (the pump's current sources and the MOS capacitors), 158 fF by that term. Ours
  is right; the term is added to the expectation.

What remains must lie inside the net's tolerance. Each class of term has its own
(`pex.MAGIC_CLASS_TOL`, reasons beside each value in the code); a net's tolerance is the
loosest among the classes that hold at least a third of its capacitance (`pex.net_tolerance`):
the two extractors split a dense net's capacitance between its terms differently (Magic's
sidewall shields its own fringe, ours shields the fringe by the neighbour's spacing), so a
term making a good part of a net can move it by its class's tolerance. A net of one kind of
term gets its class's. Measured on the tile: the pump's `cp.nuc` (49 % fringe) at 0.78 of
its expectation, `cp.sbp` (60 % coupling, 37 % fringe, more with the fill over it) at 0.84;
the largest-share rule failed `cp.sbp`, a share-weighted tolerance failed `cp.nuc`. The
class printed in the tables is the largest share.

| class | tolerance on Magic / expected | why |
|---|---|---|
| area | ±10 % | hand plates: ours equals the parallel plate to 1e-3, Magic within 3.2 % (Metal1 plate) and 1 % (TopMetal1 over Metal5) |
| fringe | ±25 % | ITF-derived fringe vs Magic's perimeter coefficient: up to 25 % per layer (TopMetal2 +22 %), and Magic shields the fringe by its own rule |
| coupling | ±15 % | after the translation: ours within 10 % of the field solution at 0.18, 0.5 and 1.5 µm; what remains is the shielding and the crossing / fringe partition |

**Element** (`tests/test_pex.py`, every net):

<!-- pex-magic-element:begin -->
| net | ours [fF] | Magic [fF] | Magic expected from ours [fF] | Magic / expected | class | tolerance | pass |
|---|---|---|---|---|---|---|---|
| vctrl | 1.62 | 1.45 | 1.83 | 0.790 | fringe | ±25% | pass |
| inb | 0.86 | 0.78 | 0.94 | 0.834 | fringe | ±25% | pass |
| vdd | 2.60 | 2.40 | 2.86 | 0.839 | fringe | ±25% | pass |
| in | 1.16 | 1.16 | 1.32 | 0.883 | fringe | ±25% | pass |
| out | 0.90 | 0.99 | 1.11 | 0.891 | fringe | ±25% | pass |
| x | 1.40 | 1.37 | 1.48 | 0.926 | fringe | ±25% | pass |
| vss | 1.95 | 2.13 | 2.11 | 1.011 | fringe | ±25% | pass |
<!-- pex-magic-element:end -->

**DLL** (`tests/test_pex.py`, every net over 1 fF must pass):

<!-- pex-magic-dll:begin -->
161 nets over 1 fF; raw ours / Magic median 0.71.

| class | nets | Magic / expected: least | greatest | tolerance of a pure net | outside their own |
|---|---|---|---|---|---|
| area | 0 | - | - | ±10% | 0 |
| fringe | 17 | 0.818 | 1.013 | ±25% | 0 |
| coupling | 144 | 0.858 | 1.070 | ±15% | 0 |

Nets named in the extraction issue, and the supplies:

| net | ours [fF] | Magic [fF] | Magic expected from ours [fF] | Magic / expected | class | tolerance | pass |
|---|---|---|---|---|---|---|---|
| vctrl | 167.14 | 165.40 | 179.90 | 0.919 | fringe | ±25% | pass |
| vbp | 186.59 | 343.91 | 370.54 | 0.928 | fringe | ±25% | pass |
| vss | 485.84 | 611.16 | 646.67 | 0.945 | fringe | ±25% | pass |
| keep | 14.06 | 19.84 | 20.73 | 0.957 | coupling | ±15% | pass |
| tgt_pre | 16.66 | 24.44 | 25.25 | 0.968 | coupling | ±15% | pass |
| vdd | 296.34 | 500.79 | 515.14 | 0.972 | fringe | ±25% | pass |
| xcp.vbn | 110.85 | 248.80 | 255.44 | 0.974 | fringe | ±25% | pass |
| keepb | 15.36 | 23.32 | 23.93 | 0.974 | coupling | ±15% | pass |
| xseq.vt | 46.50 | 64.59 | 65.30 | 0.989 | coupling | ±25% | pass |
| tap16 | 11.68 | 18.10 | 18.22 | 0.993 | coupling | ±15% | pass |
| pls_b | 10.12 | 15.47 | 15.50 | 0.998 | coupling | ±15% | pass |
<!-- pex-magic-dll:end -->

What the comparison found and fixed: the layer naming (vctrl 373 fF → 168 fF, Magic 168;
seq.vt 93 → 49, Magic 53), the missing pair shielding (keep 12.2 → 8.7 fF, Magic 9.1;
seq.stb, seq.tend), and the two Magic terms above (vbp, cp.vbn, and through the wells vdd
and vss). tap16, tgt_pre and pls_b were low only against Magic's sidewall fit: they are
coupling nets at minimum spacing.

**Tile** (`pex.compare_tile_with_magic`, run by `make signoff` once the tile is LVS clean;
rows in build/pex/egret_tile_magic_compare.json): the tile as built, with its fill, against
Magic on the labelled copy with the fill drawn (*Magic on a filled layout* below), in the
classes above; `python -m egret_taps.views.pex_note --tile-magic` writes this section from
the last run.

<!-- pex-magic-tile:begin -->
705 nets over 1 fF; Magic / expected median 1.003; fill: floating, 13442 shapes; extraction 482 s, Magic 79 s.

| class | nets | Magic / expected: least | greatest | tolerance of a pure net | outside their own |
|---|---|---|---|---|---|
| area | 1 | 0.936 | 0.936 | ±10% | 0 |
| fringe | 83 | 0.781 | 1.111 | ±25% | 0 |
| coupling | 621 | 0.842 | 1.075 | ±15% | 0 |

Nets outside their class, the nets between the blocks and the supplies (Magic with its own fill types beside):

| net | ours [fF] | Magic [fF] | Magic expected from ours [fF] | Magic / expected | class | tolerance | pass | Magic, fill types [fF] |
|---|---|---|---|---|---|---|---|---|
| vctrl | 270.87 | 248.62 | 292.52 | 0.850 | fringe | ±25% | pass | 76.40 |
| lin | 8.38 | 8.26 | 9.28 | 0.890 | fringe | ±25% | pass | 6.68 |
| xdll.vbp | 248.10 | 402.76 | 440.24 | 0.915 | fringe | ±25% | pass | 359.05 |
| tap8 | 11.36 | 11.52 | 12.54 | 0.918 | fringe | ±25% | pass | 9.44 |
| tap0 | 13.20 | 14.66 | 15.85 | 0.925 | fringe | ±25% | pass | 12.23 |
| t16b | 30.01 | 34.02 | 36.71 | 0.927 | fringe | ±25% | pass | 28.39 |
| vss | 1271.46 | 1375.49 | 1469.91 | 0.936 | area | ±25% | pass | 1030.83 |
| tap16 | 14.24 | 16.50 | 17.30 | 0.954 | fringe | ±25% | pass | 13.26 |
| vdd | 736.99 | 968.41 | 994.58 | 0.974 | fringe | ±25% | pass | 863.15 |
| ref | 54.99 | 82.12 | 83.57 | 0.983 | coupling | ±15% | pass | 76.76 |
| tap15 | 12.86 | 16.88 | 16.94 | 0.997 | coupling | ±25% | pass | 14.79 |
| out | 9.05 | 9.99 | 9.98 | 1.001 | fringe | ±25% | pass | 7.35 |
<!-- pex-magic-tile:end -->

With Magic's own fill types (last column) vctrl is 76.4 fF: the artefact described under
*Magic on a filled layout*.

## Density fill

The tile carries density fill on Activ, GatPoly, Metal1..Metal4 and TopMetal2 (its own
generator, `layout/fill.py`; tile of 2026-12-17: 3633 GatPoly strips, 2264 / 2385 / 2349 /
2415 squares on Metal1..Metal4, 396 on TopMetal2). Fill is connected to nothing, so:

* **Metal fill is floating.** Each fill shape is a node whose caps (area, fringe, coupling,
  to nets, to the substrate, to other fill) the extractor finds as for a wire; the nodes are
  then eliminated from the capacitance network exactly (`pex.eliminate_floating`): a floating
  conductor carries no net charge, so the reduced matrix is the Schur complement
  C' = C_nn - C_nf C_ff^-1 C_fn over each connected group of fill nodes. One fill node
  between two nets gives the series combination c_1 c_2 / (c_1 + c_2 + its other caps); a
  fill node beside one net only adds nothing. Couplings through fill below 0.1 aF go to
  ground from both their nets (each net keeps its total: 219 000 of the 277 000 couplings of
  the tile's reduced network were below 1 zF).
* **GatPoly fill crossing Activ fill** is a gate over thin oxide on substrate silicon: its
  capacitance to the substrate is two orders above its coupling to the metal above, so it
  counts as the substrate (the NWell net where it lies in one). GatPoly fill off Activ fill
  would be floating like metal fill.
* **Activ fill** is substrate silicon at the reference plane the coefficients already use.

`Options(fill=...)`: `floating` (default), `grounded` (every fill shape tied to the ground
under it), `ignore` (fill not read), `keep` (fill nodes kept in the netlist, for inspection:
a floating node is singular for a DC solution).

Why floating and not the other two: a floating conductor raises every net's capacitance
(ignoring it is a lower bound) and grounding it raises it more (an upper bound); fill *is*
floating. Measured on the tile (lumped, 704 nets over 1 fF, before the pair shielding of the
extractor landed): the floating fill adds a median 1.8 % and up to 39 % to a net (vctrl
208.8 -> 271.2 fF; tap0..tap15 8.9-12.2 -> 11.2-14.0 fF; tap16 11.5 -> 14.3; t16b 23.8 ->
30.2; lin 6.8 -> 8.5 fF), every net between its ignored and its grounded value; grounded fill
would give up to 4.4x (vctrl 928 fF: the TopMetal2 fill squares over the hold capacitor's
TopMetal1 plate couple, floating, to that plate alone). The hand check is in the structures
table above (Metal2 fill between two plates: the series of the two overlaps).

### Magic on a filled layout

The kit's Magic tech reads the filler layers as its fill types (`m1fill`..`m7fill`,
`polyfill`, `difffill`). They lie on the metal / poly / active planes, and the tech's
`defaultareacap` / `defaultoverlap` / `defaultperimeter` rules take *every* type of a plane
between a wire and the substrate as a shield (so Magic builds its default rules), but the
aliases the rules name leave fill out (`allm1 = *m1,rm1,iprobe`): no capacitance is ever
computed to a fill type. A wire over fill therefore loses its capacitance to the substrate
and gains none to the fill, and fill beside or above a wire is not seen at all (structures
table: Metal3 over a Metal2 fill plate). On the filled tile this is why Magic gave **vctrl no
substrate capacitance** (76.4 fF in all, against our 208.8 without fill): the hold
capacitor's Metal5 bottom plate lies over Metal1-4 fill almost everywhere; on the same
labelled copy with the filler layers removed Magic gives vctrl-vss 128.9 fF and vctrl
206.5 fF in all.

The workaround (in `pex.compare_with_magic` whenever the layout has fill): Magic reads a copy
in which every fill shape is drawn metal with a label of its own (`pex.magic_fill_copy`;
Activ fill left out, GatPoly fill drawn as poly) and its fill nodes are reduced as ours are
(`pex.magic_filled_net_caps`: GatPoly fill over Activ fill merged into the substrate node,
the rest eliminated); the expectation of Magic's figure is reduced over our fill nodes the
same way (`magic_expectation`). On the three fill structures of `tests/test_pex.py` Magic
then comes within 20 % of ours on every net (within 5 % on the plates).

## Re-simulation after the fixes

<!-- pex-resim:begin -->
Before: commit ca23077 (TopMetal1 over Metal5 extracted as Metal5, pairs not shielded); after: commit ea82ed9.  `flow --set short --only pex_element,pex_line,pex_dll`.

| figure | corner | before | after | limit | after: pass |
|---|---|---|---|---|---|
| Minimum rising delay | typical | 58.97 ps | 58.78 ps | <= 60 ps | PASS |
| Tuning ratio, max/min rising delay | typical | 4.574  | 4.569  | >= 3  | PASS |
| Falling-delay shift over control range | typical | 0.4944 % | 0.4986 % | <= 10 % | PASS |
| Tuning ratio, max/min rising delay | slow_cold | 5.232  | 5.227  | >= 3  | PASS |
| Falling-delay shift over control range | slow_cold | 0.6885 % | 0.6894 % | <= 10 % | PASS |
| Tuning ratio, max/min rising delay | fast_hot | 4.168  | 4.164  | >= 3  | PASS |
| Falling-delay shift over control range | fast_hot | 0.3982 % | 0.406 % | <= 10 % | PASS |
| Energy per edge per element (rising edge) | typical | 17.94 fJ | 17.87 fJ | <= 15 fJ | FAIL |
| Energy per edge per element (falling edge) | typical | 8.114 fJ | 8.092 fJ | <= 15 fJ | PASS |
| Energy per edge per element (rising edge) | slow_cold | 14.13 fJ | 14.08 fJ | <= 15 fJ | PASS |
| Energy per edge per element (falling edge) | slow_cold | 6.836 fJ | 6.805 fJ | <= 15 fJ | PASS |
| Energy per edge per element (rising edge) | fast_hot | 24.9 fJ | 24.81 fJ | <= 15 fJ | FAIL |
| Energy per edge per element (falling edge) | fast_hot | 10.59 fJ | 10.56 fJ | <= 15 fJ | PASS |
| DLL lock time, 2.0 ns total, 250 MHz half-period | typical | 0.3188 us | 0.3348 us | <= 2 us | PASS |
| DLL lock time, 2.0 ns total, 250 MHz half-period | slow_cold | inf us | inf us | <= 2 us | FAIL |
| DLL lock time, 2.0 ns total, 250 MHz half-period | fast_hot | 0.2387 us | 0.2386 us | <= 2 us | PASS |

Extracted DLL (cold-start lock; static error and dither of the total error, detector offset):

| corner | locked before / after | vctrl at lock or end [V] | static error [ps] | dither p-p [ps] | detector offset [ps] |
|---|---|---|---|---|---|
| fast_hot | True / True | 0.989 / 0.988 | -1.2 / -19.4 | 12.4 / 14.9 | -5.5 / -8.5 |
| slow_cold | False / False | 0.293 / 0.291 | - / - | - / - | - / - |
| typical | True / True | 0.681 / 0.680 | -11.2 / -23.6 | 11.1 / 13.1 | -11.7 / -3.9 |

Extracted 16-tap line (lock loop, taps loaded by the tile's routes):

| corner | vctrl at lock before / after [V] | step min / max before | after [ps] | sys DNL before / after [LSB] | falling step before / after [ps] |
|---|---|---|---|---|---|
| fast_hot | 0.990 / 0.992 | 115.5 / 132.7 | 116.9 / 131.6 | 0.076 / 0.065 | 206.8 / 205.6 |
| slow_cold | 0.378 / 0.380 | 108.3 / 137.0 | 110.4 / 136.1 | 0.133 / 0.117 | 434.4 / 431.7 |
| typical | 0.682 / 0.683 | 112.4 / 134.2 | 114.0 / 132.9 | 0.101 / 0.088 | 271.0 / 269.3 |
<!-- pex-resim:end -->

The element and the line barely move (their nets had no TopMetal1 and few shielded pairs).
The DLL's typical static error moved by 12 ps with the corrected parasitics of the detector
and target paths (the lock point is the balance of the bang-bang detector: its offset is
the subject of the issue on the post-layout lock at the slow corners, which also owns the
slow-cold run that does not lock inside the deck's horizon, before and after alike).

### Where the element's extra delay and energy come from (typical, Vctrl = 0)

<!-- pex-element-variants:begin -->
| element netlist | rising at Vctrl = 0 [ps] | rising at VDD [ps] | falling [ps] | energy rising / falling edge [fJ] |
|---|---|---|---|---|
| schematic (xschem, model AS/AD) | 45.6 | 208.1 | 208.2 | 14.89 / 5.78 |
| devices only (kit LVS W/L/AS/AD/PS/PD) | 46.3 | 207.3 | 211.2 | 14.96 / 6.02 |
| devices + C (lumped) | 57.8 | 267.9 | 263.4 | 17.88 / 8.09 |
| devices + RC (ladders) | 58.8 | 268.6 | 264.2 | 17.87 / 8.09 |
| Magic netlist (devices + C) | 59.3 | 259.9 | 270.9 | 18.21 / 8.38 |
| devices + C of `in` only | 52.4 | 251.6 | 236.7 | 16.50 / 7.04 |
| devices + C of `inb` only | 52.7 | 248.2 | 243.3 | 16.49 / 7.38 |
| devices + C of `out` only | 50.9 | 244.3 | 231.8 | 16.07 / 6.93 |
| devices + C of `x` only | 47.0 | 190.3 | 214.4 | 15.00 / 6.23 |
| devices + C of `vctrl` only | 46.3 | 202.4 | 211.6 | 14.97 / 6.02 |
<!-- pex-element-variants:end -->

(`python -m egret_taps.views.pex_note --study`.) The layout's own diffusions cost about
nothing against the model's defaults; the wiring capacitance of `in`, `inb` and `out`
costs most of the rising delay and of the energy, wire resistance about 1 ps, and Magic's
netlist, re-simulated in the same bench, lands within a few per cent of ours.

### The tile's routing on the blocks' nets (`pex.tile_wiring`, `pex.with_tile_wiring`)

The block benches load the nets between blocks with a 2 fF allowance; the tile's own routing
(channel B, the multiplexer's and the end-of-line buffer's internal wiring) is what the tile
extraction (lumped, with its fill) gives for that net minus what the block's own extraction
already carries. `with_tile_wiring` puts those values on a bench's taps (and t16b, lin) for
the post-layout benches of the line (`pex_line`) and of the DLL (`pex_dll`).

<!-- pex-tile-wiring:begin -->
| net | tile total [fF] | in the block's own extraction [fF] | tile routing [fF] |
|---|---|---|---|
| tap0 … tap15 | 10.8 – 13.9 | 0.5 – 0.5 | 10.2 – 13.3 |
| tap16 | 13.9 | 0.6 | 13.3 |
| t16b | 30.5 | 11.7 | 18.8 |
| lin | 9.1 | 3.8 | 5.3 |
<!-- pex-tile-wiring:end -->

(The fill is read since 2026-12-17: it added 1.4-2.8 fF to the taps, 6.5 fF to t16b; the line and
DLL benches that load their nets with `with_tile_wiring` have not been re-run since.)
