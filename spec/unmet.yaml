# What is not met, not measured or not built: the truth of the last full run (make test),
# held against each run by tests/test_unmet.py and printed at the end of CI (make unmet).
# Regenerate from a run's ledger with `python -m egret_taps.unmet --write`; an entry may
# carry `note` and `attempts` (three: date, tried, best, analysis), which are kept.
unmet:
  - {kind: not_measured, row: tuning_ratio, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: tuning_ratio, stage: post_layout, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: fall_shift, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: fall_shift, stage: post_layout, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: leak_line_tt27, stage: post_layout, set: typical, missing: 1, of: 1, by: make signoff}
  - {kind: not_measured, row: leak_line_ff85, stage: schematic, set: ff_85, missing: 2, of: 3, by: make signoff}
  - {kind: not_measured, row: leak_line_ff85, stage: post_layout, set: ff_85, missing: 3, of: 3, by: make signoff}
  - {kind: figure, row: energy_edge, corner: fast_hot, stage: schematic, part: rising edge, value: 20.72, unit: fJ, limit: <= 15, margin: -5.722, run: make test, note: "worst rising edge at the top of the control range (Vctrl = VDD); issue 18"}
  - {kind: not_measured, row: energy_edge, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: figure, row: energy_edge, corner: typical, stage: post_layout, part: rising edge, value: 17.87, unit: fJ, limit: <= 15, margin: -2.873, run: make test, note: "extracted element; issue 18"}
  - {kind: figure, row: energy_edge, corner: fast_hot, stage: post_layout, part: rising edge, value: 24.81, unit: fJ, limit: <= 15, margin: -9.813, run: make test, note: "extracted element; issue 18"}
  - {kind: not_measured, row: energy_edge, stage: post_layout, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: figure, row: dll_lock_time, corner: typical, stage: schematic, value: .inf, unit: us, limit: <= 2, margin: null, horizon: 2.277, run: flow --set typical --only dll_lock at 8b83f84, note: "the DLL before layout (its schematic, the line extracted) settles at +47..+55 ps total error, outside the +-31.25 ps window: the route dummy on tgt that balances the laid-out detector leaves the schematic ~50 ps off; found by make tile"}
  - {kind: not_measured, row: dll_lock_time, stage: schematic, set: signoff, missing: 44, of: 45, by: make signoff}
  - {kind: not_measured, row: dll_lock_time, stage: post_layout, set: signoff, missing: 40, of: 45, by: make signoff, note: "make test measures the short set after layout; ss 1.08 V at 27 and 85 degC are in the sign-off report (flow --set ss_low --only pex_dll --record)"}
  - {kind: not_measured, row: hold_droop, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: hold_droop, stage: post_layout, set: signoff, missing: 45, of: 45, by: make signoff}
  - {kind: not_measured, row: dnl_mc, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: dnl_mc, stage: post_layout, set: signoff, missing: 45, of: 45, by: make signoff}
  - {kind: not_measured, row: inl_mc, stage: schematic, set: signoff, missing: 42, of: 45, by: make signoff}
  - {kind: not_measured, row: inl_mc, stage: post_layout, set: signoff, missing: 45, of: 45, by: make signoff}
  - {kind: not_built, item: view_datasheet, what: a datasheet}
  - {kind: not_built, item: signoff_45_corners, what: 'every row at 1.2 V +-10 %, -40..85 degC and every process corner (45 PVT corners), pre- and post-layout'}
  - {kind: not_built, item: monte_carlo_post_layout, what: 30 fixed-seed Monte Carlo samples on the extracted line}
  - {kind: not_built, item: dll_monte_carlo, what: the DLL under mismatch (static error of the locked loop; the specification's Monte Carlo where matching matters)}
  - {kind: not_built, item: envelope_detector, what: an envelope detector that fronts the line}
  - {kind: not_built, item: nanowatt_comparator, what: a nanowatt dynamic comparator that fronts the line}
  - {kind: not_built, item: trim_4bit, what: a 4-bit trim of the hold capacitor and charge-pump current}
  - {kind: not_built, item: analog_observation_mux, what: an analog observation mux}
  - {kind: not_built, item: pad_frame, what: a pad frame that instances sg13g2_io cells}
  - {kind: not_built, item: bench_measurement_plan, what: 'a written bench-measurement plan covering the reference clock, the tap sweep and leakage readout'}
