# egret-taps specification: the single source of the table, its conditions and its corners.
#
# CACE-style datasheet: each parameter has `spec` (the project's limit, minimum/maximum),
# `conditions` and the `tool`/`bench` that measures it. Further fields:
#   specification: the specification's limit (number and sense) and its words; printed beside the
#              project's in every report. The project limit equals the specification's or is
#              tighter (tests/test_spec_table.py holds both against tests/fixtures/spec_table.md).
#   spec_row:  the figure cell of the specification's table this row is, word for word
#   status:    confirmed (milestone 1, 2026-12-16); the table is fixed from there on. A limit is
#              never eased, scaled or averaged: the energy row's milestone-1 revision (a
#              VDD^2-scaled limit on the mean of two edges) is withdrawn (issue 13) and stays as
#              history in docs/analysis.md.
#   parts:     where the row judges several figures per corner (the energy of each edge, each
#              side of the tile), their names; every part is judged against the limit.
#   judged:    where the row is judged: `ci` (make test) and `signoff` (make signoff, its
#              committed report), each a map stage -> PVT sets (below). Stages: schematic
#              (pre-layout) and post_layout. A (row, corner, stage) that is required and not met,
#              or not measured, is on spec/unmet.yaml.
name: egret_taps
description: MUX-based voltage-controlled delay element, 16-tap TDC line with glitch-free
  thermometer tap multiplexer, single-edge DLL with cap_cmim hold, IHP SG13G2 1.2 V CMOS
PDK: ihp-sg13g2
milestone_1: closed 2026-12-16 from hand analysis (docs/analysis.md); the table is fixed from here on

# The specification's conditions line ("1.2 V +-10%, -40 to 85 degC; the load is the next element
# plus 5 fF") and every process corner of the kit's cornerMOSlv.lib. Every row holds over all of
# it unless the row's own words narrow it (a row at "typical", at "85 degC fast").
default_conditions:
  vdd:         {display: Supply, unit: V, minimum: 1.08, typical: 1.2, maximum: 1.32}
  temperature: {display: Temperature, unit: degC, minimum: -40, typical: 27, maximum: 85}
  corner:      {display: Process, enumerate: [tt, ss, ff, sf, fs], typical: tt}
  cload:       {display: Load, elements: 1, extra: 5.0e-15, unit: F, text: "input of the next element + 5 fF"}
  # The element's control range: the Vctrl interval over which the tuning ratio, the fall
  # shift and the energy per edge are judged, as fractions of the corner's VDD (0 V fastest,
  # VDD slowest: the bleeder alone).
  control_range: {display: Control range, unit: "x VDD", minimum: 0.0, maximum: 1.0}

# cornerMOSlv / cornerRES / cornerCAP section per process corner. The resistor and capacitor
# corners follow the MOS corner: the slow MOS corner gets the worst-case-speed R and C (high R,
# high C), the fast one the best case; the skewed MOS corners the typical R and C.
corner_sections:
  tt: {mos: mos_tt, res: res_typ, cap: cap_typ}
  ss: {mos: mos_ss, res: res_wcs, cap: cap_wcs}
  ff: {mos: mos_ff, res: res_bcs, cap: cap_bcs}
  sf: {mos: mos_sf, res: res_typ, cap: cap_typ}
  fs: {mos: mos_fs, res: res_typ, cap: cap_typ}

# Named PVT points (supply and temperature as the conditions' minimum / typical / maximum)
corners:
  typical:   {process: tt, vdd: typical, temperature: typical}
  slow_cold: {process: ss, vdd: minimum, temperature: minimum}
  fast_hot:  {process: ff, vdd: maximum, temperature: maximum}

# PVT sets: a list of named corners, or a product over process x vdd x temperature
pvt_sets:
  typical:   [typical]
  slow_cold: [slow_cold]
  fast_hot:  [fast_hot]
  short:     [typical, slow_cold, fast_hot]
  signoff:   {process: all, vdd: [minimum, typical, maximum], temperature: [minimum, typical, maximum]}
  ff_85:     {process: [ff], vdd: [minimum, typical, maximum], temperature: [maximum]}
  ss_low:    {process: [ss], vdd: [minimum], temperature: [minimum, typical, maximum]}   # the DLL's slowest acquisition (make signoff covers it; flow --set ss_low --only pex_dll on its own)
  layout:    [layout]          # layout rows: measured on the drawn cell, no PVT

parameters:
  t_rise_min:
    display: Minimum rising delay
    spec_row: "Minimum rising delay, typical"
    unit: ps
    specification: {maximum: 60, text: "Minimum rising delay, typical <= 60 ps"}
    spec: {maximum: 60}
    status: confirmed
    reason: "Hand analysis and a sizing sweep with the specification's load (5 fF on every output) reach 51 ps at best; the chosen sizes give 56.6 ps (first cut)."
    conditions: {corner: typical, vctrl: "control range minimum (fastest)"}
    judged:
      ci:      {schematic: [typical], post_layout: [typical]}
      signoff: {schematic: [typical], post_layout: [typical]}
    tool: ngspice
    bench: egret_taps.benches.element_delay

  tuning_ratio:
    display: Tuning ratio, max/min rising delay
    spec_row: "Tuning ratio, max/min"
    unit: ""
    specification: {minimum: 3, text: "Tuning ratio, max/min >= 3"}
    spec: {minimum: 3}
    status: confirmed
    reason: "Control range is the full supply, 0 V (fastest) to VDD (slowest: bleeder only). First cut 5.2-5.4 at the short set; MCTL at minimum width gives ~2.1 (the planted fault)."
    conditions: {corner: "every corner", vctrl: "the largest rising delay over the control range over the smallest (max/min; the curve is continuous in Vctrl, so every delay between is reachable)"}
    judged:
      ci:      {schematic: [short], post_layout: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.element_delay

  fall_shift:
    display: Falling-delay shift over control range
    spec_row: "Falling-delay shift over control range"
    unit: "%"
    specification: {maximum: 10, text: "Falling-delay shift over control range <= 10%"}
    spec: {maximum: 10}
    status: confirmed
    reason: "The pull-down path does not see the control voltage; first cut < 1 %."
    conditions: {corner: "every corner", vctrl: "(max - min) / min of the falling delay over the control range"}
    judged:
      ci:      {schematic: [short], post_layout: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.element_delay

  leak_line_tt27:
    display: Leakage of 16-tap line, 27 degC typical
    spec_row: "Leakage of 16-tap line, 27 °C typical"
    unit: nA
    specification: {maximum: 20, text: "Leakage of 16-tap line, 27 degC typical <= 20 nA"}
    spec: {maximum: 20}
    status: confirmed
    reason: "Hand estimate 2.2 nA for 16 elements (off-device drain current + on-device gate current); the tap multiplexer is added by the line issue."
    conditions: {corner: "tt, 1.2 V, 27 degC", state: "worst of input low / input high", line: "16 elements + 2 dummies + tap multiplexer"}
    judged:
      ci:      {schematic: [typical]}
      signoff: {schematic: [typical], post_layout: [typical]}
    tool: ngspice
    bench: egret_taps.benches.line_leakage

  leak_line_ff85:
    display: Leakage of 16-tap line, 85 degC fast
    spec_row: "Leakage of 16-tap line, 85 °C fast"
    unit: nA
    specification: {maximum: 500, text: "Leakage of 16-tap line, 85 degC fast <= 500 nA"}
    spec: {maximum: 500}
    status: confirmed
    reason: "'85 degC fast' is ff at 85 degC over the whole supply range (CI judges 1.32 V, the worst leakage). Hand estimate 182 nA for 16 elements."
    conditions: {corner: "ff, 85 degC, every supply", state: "worst of input low / input high", line: "16 elements + 2 dummies + tap multiplexer"}
    judged:
      ci:      {schematic: [fast_hot]}
      signoff: {schematic: [ff_85], post_layout: [ff_85]}
    tool: ngspice
    bench: egret_taps.benches.line_leakage

  energy_edge:
    display: Energy per edge per element
    spec_row: "Energy per edge per element"
    unit: fJ
    specification: {maximum: 15, text: "Energy per edge per element <= 15 fJ"}
    spec: {maximum: 15}
    status: confirmed
    reason: "The specification's 15 fJ, flat at every supply and corner, on each edge (rising and falling judged apart) at its worst over the control range. The milestone-1 revision (limit scaled with VDD^2, mean of two edges) is withdrawn (issue 13); docs/analysis.md keeps its reasoning as history."
    conditions: {corner: "every corner", edge: "rising and falling each judged, worst over the control range", includes: "vdd and vctrl source charge"}
    parts: [rising edge, falling edge]
    judged:
      ci:      {schematic: [short], post_layout: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.element_energy

  dll_lock_time:
    display: DLL lock time, 2.0 ns total, 250 MHz half-period
    spec_row: "DLL lock of 2.0 ns total, 250 MHz half-period, all corners"
    unit: us
    specification: {maximum: 2, text: "DLL lock of 2.0 ns total, 250 MHz half-period, all corners: within 2 us"}
    spec: {maximum: 2}
    status: confirmed
    reason: "Hand model (proportional single-edge PD, I_cp = 200 uA, C_hold = 60 pF, cold start at Vctrl = 0) locks in 0.9-1.5 us at the short set."
    conditions:
      corner: "all corners"
      start: "cold (hold capacitor discharged, Vctrl = 0)"
      total_delay: {value: 2.0e-9, unit: s, text: "the 16-element line locked to 2.0 ns (LSB = total / 16)"}
      reference: {value: 250.0e+6, unit: Hz, text: "250 MHz reference; its half period is the target"}
      window: {value: 0.25, unit: LSB, text: "locked: total delay within +-0.25 LSB of 2.0 ns and staying there"}
      stay: {value: 16, unit: comparisons, text: "staying there: at least 16 comparisons in a row inside the window (256 ns at one comparison per 16 ns) confirm a lock"}
    judged:
      ci:      {post_layout: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.dll_lock

  hold_droop:
    display: Hold droop over 1 ms
    spec_row: "Hold droop over 1 ms"
    unit: LSB
    specification: {maximum: 0.5, text: "Hold droop over 1 ms <= 0.5 LSB"}
    spec: {maximum: 0.5}
    status: confirmed
    reason: "Droop is the change of the TOTAL line delay (the TDC's full scale) over 1 ms in LSB = 125 ps, 16x stricter than per element. It sizes the hold capacitor: the 16 control pFETs' gate current at the lock point needs C_hold >= ~50 pF at ff 1.32 V 85 degC; 60 pF of cap_cmim fits the tile."
    conditions:
      corner: "every corner"
      hold: {value: 1.0e-3, unit: s, text: "1 ms of hold after the calibrate burst"}
      measure: "largest excursion of the total (16-element) line delay over the hold, the step at the switch opening, the drift and the start-event kick added by magnitude, the larger of two histories (locked from below, from above), in LSB = 125 ps"
    judged:
      ci:      {schematic: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.dll_droop

  dnl_mc:
    display: DNL, Monte Carlo
    spec_row: "DNL, Monte Carlo"
    unit: LSB
    specification: {maximum: 0.5, text: "DNL, Monte Carlo <= 0.5 LSB"}
    spec: {maximum: 0.5}
    status: confirmed
    reason: "Pelgrom estimate: sigma of one element's delay ~1.5 ps = 0.012 LSB."
    conditions:
      corner: "every corner, mismatch sections"
      samples: {value: 30, unit: "", text: "30 fixed-seed mismatch samples per corner"}
    judged:
      ci:      {schematic: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.line_dnl_inl

  inl_mc:
    display: INL, Monte Carlo
    spec_row: "INL, Monte Carlo"
    unit: LSB
    specification: {maximum: 1, text: "INL, Monte Carlo <= 1 LSB"}
    spec: {maximum: 1}
    status: confirmed
    reason: "Pelgrom estimate: INL worst over 30 lines ~0.05 LSB (end-point: the DLL locks the total)."
    conditions:
      corner: "every corner, mismatch sections"
      samples: {value: 30, unit: "", text: "30 fixed-seed mismatch samples per corner"}
    judged:
      ci:      {schematic: [short]}
      signoff: {schematic: [signoff], post_layout: [signoff]}
    tool: ngspice
    bench: egret_taps.benches.line_dnl_inl

  element_area:
    display: Element area
    spec_row: "Element area"
    unit: um^2
    specification: {maximum: 40, text: "Element area <= 40 um^2"}
    spec: {maximum: 40}
    status: confirmed
    reason: "8.3 um of total device width; a two-row layout of this size fits."
    conditions: {view: "layout bounding box"}
    judged:
      ci:      {post_layout: [layout]}
      signoff: {post_layout: [layout]}
    tool: klayout
    bench: egret_taps.layout.element

  tile_core_area:
    display: Tile core area, each side
    spec_row: "Tile core area"
    unit: um
    specification: {maximum: 300, per: side, text: "Tile core area <= 300 x 300 um"}
    spec: {maximum: 300, per: side}
    status: confirmed
    reason: "The specification's 300 x 300 um is judged per side: width <= 300 um and height <= 300 um (a 400 x 200 um tile fails). The 60 pF hold capacitor (~40 000 um^2) dominates; line, multiplexer and DLL logic are small."
    conditions: {view: "layout core bounding box"}
    parts: [width, height]
    judged:
      ci:      {post_layout: [layout]}
      signoff: {post_layout: [layout]}
    tool: klayout
    bench: egret_taps.layout.tile
