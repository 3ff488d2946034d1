# egret-taps specification: the single source of the table.
#
# CACE-style datasheet: each parameter has `spec` (the project's limit, minimum/maximum),
# `conditions` and the `tool`/`bench` that measures it. Two extra fields:
#   brief:  the product brief's limit, word for word; printed beside the project's in every report
#   status: confirmed | revised (milestone 1, once, from hand analysis); a revised row carries `reason`
# Rows are never dropped. After milestone 1 the table is fixed.
name: egret_taps
description: MUX-based voltage-controlled delay element, 16-tap TDC line with glitch-free
  thermometer tap multiplexer, single-edge DLL with cap_cmim hold, IHP SG13G2 1.2 V CMOS
PDK: ihp-sg13g2
milestone_1: pending

default_conditions:
  vdd:         {display: Supply, unit: V, minimum: 1.08, typical: 1.2, maximum: 1.32}
  temperature: {display: Temperature, unit: degC, minimum: -40, typical: 27, maximum: 85}
  corner:      {display: Process, enumerate: [tt, ss, ff, sf, fs], typical: tt}
  cload:       {display: Load, text: "input of the next element + 5 fF"}
  pvt_sets:
    typical:   "tt, 1.2 V, 27 degC"
    slow_cold: "ss, 1.08 V, -40 degC"
    fast_hot:  "ff, 1.32 V, 85 degC"
    signoff:   "5 process x {1.08, 1.2, 1.32} V x {-40, 27, 85} degC"

parameters:
  t_rise_min:
    display: Minimum rising delay
    unit: ps
    brief: {maximum: 60, text: "Minimum rising delay, typical <= 60 ps"}
    spec: {maximum: 60}
    status: pending
    conditions: {corner: typical, vctrl: "control range minimum (fastest)"}
    corners: [typical]
    tool: ngspice
    bench: egret_taps.benches.element_delay

  tuning_ratio:
    display: Tuning ratio, max/min rising delay
    unit: ""
    brief: {minimum: 3, text: "Tuning ratio, max/min >= 3"}
    spec: {minimum: 3}
    status: pending
    conditions: {corner: "every corner", vctrl: "over the control range"}
    corners: [typical, slow_cold, fast_hot]
    tool: ngspice
    bench: egret_taps.benches.element_delay

  fall_shift:
    display: Falling-delay shift over control range
    unit: "%"
    brief: {maximum: 10, text: "Falling-delay shift over control range <= 10%"}
    spec: {maximum: 10}
    status: pending
    conditions: {corner: "every corner"}
    corners: [typical, slow_cold, fast_hot]
    tool: ngspice
    bench: egret_taps.benches.element_delay

  leak_line_tt27:
    display: Leakage of 16-tap line, 27 degC typical
    unit: nA
    brief: {maximum: 20, text: "Leakage of 16-tap line, 27 degC typical <= 20 nA"}
    spec: {maximum: 20}
    status: pending
    conditions: {corner: "tt, 1.2 V, 27 degC", state: "worst of input low / input high"}
    corners: [typical]
    tool: ngspice
    bench: egret_taps.benches.element_leakage

  leak_line_ff85:
    display: Leakage of 16-tap line, 85 degC fast
    unit: nA
    brief: {maximum: 500, text: "Leakage of 16-tap line, 85 degC fast <= 500 nA"}
    spec: {maximum: 500}
    status: pending
    conditions: {corner: "ff, 1.32 V, 85 degC", state: "worst of input low / input high"}
    corners: [fast_hot]
    tool: ngspice
    bench: egret_taps.benches.element_leakage

  energy_edge:
    display: Energy per edge per element
    unit: fJ
    brief: {maximum: 15, text: "Energy per edge per element <= 15 fJ"}
    spec: {maximum: 15}
    status: pending
    conditions: {corner: "every corner", edge: "worst of rising and falling"}
    corners: [typical, slow_cold, fast_hot]
    tool: ngspice
    bench: egret_taps.benches.element_energy

  dll_lock_time:
    display: DLL lock time, 2.0 ns total, 250 MHz half-period
    unit: us
    brief: {maximum: 2, text: "DLL lock of 2.0 ns total, 250 MHz half-period, all corners: within 2 us"}
    spec: {maximum: 2}
    status: pending
    conditions: {corner: "all corners", start: "cold (hold capacitor discharged)"}
    corners: [typical, slow_cold, fast_hot]
    tool: ngspice
    bench: egret_taps.benches.dll_lock

  hold_droop:
    display: Hold droop over 1 ms
    unit: LSB
    brief: {maximum: 0.5, text: "Hold droop over 1 ms <= 0.5 LSB"}
    spec: {maximum: 0.5}
    status: pending
    conditions: {corner: "typical and ff 85 degC"}
    corners: [typical, fast_hot]
    tool: ngspice
    bench: egret_taps.benches.dll_droop

  dnl_mc:
    display: DNL, Monte Carlo
    unit: LSB
    brief: {maximum: 0.5, text: "DNL, Monte Carlo <= 0.5 LSB"}
    spec: {maximum: 0.5}
    status: pending
    conditions: {corner: "typical, mismatch sections", samples: 30}
    corners: [typical]
    tool: ngspice
    bench: egret_taps.benches.line_dnl_inl

  inl_mc:
    display: INL, Monte Carlo
    unit: LSB
    brief: {maximum: 1, text: "INL, Monte Carlo <= 1 LSB"}
    spec: {maximum: 1}
    status: pending
    conditions: {corner: "typical, mismatch sections", samples: 30}
    corners: [typical]
    tool: ngspice
    bench: egret_taps.benches.line_dnl_inl

  element_area:
    display: Element area
    unit: um^2
    brief: {maximum: 40, text: "Element area <= 40 um^2"}
    spec: {maximum: 40}
    status: pending
    conditions: {view: "layout bounding box"}
    corners: [layout]
    tool: klayout
    bench: egret_taps.layout.element

  tile_core_area:
    display: Tile core area
    unit: um^2
    brief: {maximum: 90000, text: "Tile core area <= 300 x 300 um"}
    spec: {maximum: 90000}
    status: pending
    conditions: {view: "layout core bounding box, each side <= 300 um"}
    corners: [layout]
    tool: klayout
    bench: egret_taps.layout.tile
