# Every item of the specification that is built rather than measured: cells,
# benches, views, planted faults, the sign-off runs and the next release. An item counts as
# built only by evidence that code checks in the run (egret_taps.unmet):
#   files:  paths (repository-relative) that must exist
#   tests:  pytest node ids that must have run and passed in this session
#   checks: "module:function" callables returning (ok, why), e.g. a committed, generated report
#           that covers what the item needs
# An item with no evidence at all is not built. An item not built is on spec/unmet.yaml.
# Nothing here is a flag typed by hand: add evidence when the item is built.
items:
  # ---------------------------------------------------------------- cells (specification, build order 2 and 4)
  element:
    kind: cell
    spec: "a voltage-controlled delay buffer made from a transmission-gate 2:1 multiplexer (schematic, layout)"
    files: [xschem/egret_element.sch, egret_taps/layout/element.py]
    tests:
      - tests/test_element.py::test_element_netlist_has_only_kit_devices_and_names_mctl
      - tests/test_layout_cells.py::test_drc_clean[egret_element]
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_element]
  line16:
    kind: cell
    spec: "sixteen elements in a tapped line, with dummies at both ends (schematic, layout)"
    files: [xschem/egret_line16.sch, egret_taps/layout/line16.py]
    tests:
      - tests/test_line.py::test_tap_delays_locked_line
      - tests/test_layout_cells.py::test_drc_clean[egret_line16]
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_line16]
      - tests/test_layout_cells.py::test_line_has_all_elements
  tap_multiplexer:
    kind: cell
    spec: "thermometer-coded tap multiplexer with pass/turn/post-turn sequencing (schematic, layout)"
    files: [xschem/egret_tapmux.sch, xschem/egret_tapdrv.sch, egret_taps/layout/tapmux.py]
    tests:
      - tests/test_line.py::test_driver_decoder_is_thermometer_and_post_turn_is_one_hot
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_tapmux]
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_tapdrv]
  dll:
    kind: cell
    spec: "single-edge DLL: phase detector, charge pump, hold switch, cap_cmim hold capacitor (schematic, layout)"
    files: [xschem/egret_dll.sch, xschem/egret_dll_pd.sch, xschem/egret_dll_cp.sch, xschem/egret_dll_hold.sch,
            egret_taps/layout/dll.py]
    tests:
      - tests/test_dll.py::test_xschem_netlist_carries_the_described_devices
      - tests/test_dll.py::test_dll_holds_only_kit_devices_and_own_cells
      - tests/test_layout_cells.py::test_dll_drc_clean
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_dll]
      - tests/test_layout_cells.py::test_lvs_match_with_sizes[egret_dll_cp]
  charge_pump_guard_ring:
    kind: layout
    spec: "a guard ring around the charge pump"
    files: [egret_taps/layout/guard_check.py]
    tests:
      - tests/test_layout_cells.py::test_guard_ring_check_passes_on_the_dll
  tile:
    kind: cell
    spec: "the tile: line, multiplexer, driver and DLL (schematic, layout, density)"
    files: [xschem/egret_tile.sch, egret_taps/layout/tile.py]
    tests:
      - tests/test_layout_cells.py::test_tile_lvs_and_density
  hand_analysis:
    kind: analysis
    spec: "hand analysis as code (numpy, sympy): delay, tuning law, leakage, energy per edge"
    files: [egret_taps/analysis/hand.py]
    tests:
      - tests/test_hand_analysis.py::test_predictions_agree_with_simulation
      - tests/test_hand_analysis.py::test_sympy_tuning_law_slope_is_positive
  extraction:
    kind: pex
    spec: "parasitic C and R per net from klayout.db geometry with the kit's coefficients; re-simulation"
    files: [egret_taps/pex.py, egret_taps/pex_coeffs.py]
    tests:
      - tests/test_pex.py::test_element_netlist_has_schematic_pins_devices_and_rc
      - tests/test_pex.py::test_element_capacitance_agrees_with_magic
      - tests/test_pex.py::test_element_post_layout_benches_run_and_show_the_parasitics

  # ---------------------------------------------------------------- the nine benches (build order 3)
  bench_delay_vs_vctrl:
    kind: bench
    spec: "delay against control voltage"
    files: [egret_taps/benches/element_delay.py, xschem/egret_element_tb_chain.sch]
    tests: [tests/test_element.py::test_delay_vs_control]
  bench_falling_edge_constant:
    kind: bench
    spec: "falling edge held constant"
    files: [egret_taps/benches/element_delay.py]
    tests: [tests/test_element.py::test_delay_vs_control]
  bench_leakage_hot:
    kind: bench
    spec: "leakage at hot corners"
    files: [egret_taps/benches/line_leakage.py, egret_taps/benches/element_leakage.py]
    tests: [tests/test_line.py::test_leakage_line_with_mux, tests/test_element.py::test_leakage_of_sixteen_elements]
  bench_energy_per_edge:
    kind: bench
    spec: "energy per edge"
    files: [egret_taps/benches/element_energy.py]
    tests: [tests/test_element.py::test_energy_per_edge]
  bench_dll_lock:
    kind: bench
    spec: "DLL lock from a cold start"
    files: [egret_taps/benches/dll_lock.py, xschem/egret_dll_tb.sch]
    tests: [tests/test_dll.py::test_lock_from_cold_start]
  bench_hold_droop:
    kind: bench
    spec: "hold droop"
    files: [egret_taps/benches/dll_droop.py]
    tests: [tests/test_dll.py::test_hold_droop]
  bench_dnl_inl_mc:
    kind: bench
    spec: "DNL and INL over Monte Carlo"
    files: [egret_taps/benches/line_dnl_inl.py]
    tests:
      - tests/test_line.py::test_dnl_inl_monte_carlo[typical]
      - tests/test_line.py::test_dnl_inl_monte_carlo[slow_cold]
      - tests/test_line.py::test_dnl_inl_monte_carlo[fast_hot]
  bench_glitch:
    kind: bench
    spec: "a glitch check while the mux code switches"
    files: [egret_taps/benches/line_glitch.py, xschem/egret_line_tb_glitch.sch]
    tests: [tests/test_line.py::test_glitch_free_code_switching]
  bench_jitter:
    kind: bench
    spec: "jitter from trnoise sources sized from .noise, checked against .noise on a static case"
    files: [egret_taps/benches/element_jitter.py, xschem/egret_element_tb_noise.sch]
    tests: [tests/test_element.py::test_jitter_trnoise_sized_from_noise_agrees_and_is_reported]

  # ---------------------------------------------------------------- planted faults
  fault_control_pfet_minimum_width:
    kind: planted_fault
    spec: "shrink the control pfet of the element to minimum width: the tuning ratio must fail"
    files: [tests/faults/mctl_min_width.diff]
    tests: [tests/test_element.py::test_planted_fault_mctl_at_minimum_width_fails_tuning_ratio]
  fault_charge_pump_reversed:
    kind: planted_fault
    spec: "reverse the charge-pump polarity: lock must fail"
    files: [tests/faults/cp_reversed.diff]
    tests: [tests/test_dll.py::test_planted_fault_reversed_pump_fails_the_lock_bench]
  fault_control_net_open:
    kind: planted_fault
    spec: "open the control net in layout: LVS must fail"
    files: [tests/faults/open_vctrl_in_line.py]
    tests: [tests/test_layout_cells.py::test_fault_a_open_vctrl_caught_by_lvs]
  fault_poly_spacing_cut:
    kind: planted_fault
    spec: "cut poly-to-poly spacing in one element: DRC must fail"
    files: [tests/faults/poly_space_in_element.py]
    tests: [tests/test_layout_cells.py::test_fault_b_poly_space_caught_by_drc]
  fault_guard_ring_deleted:
    kind: planted_fault
    spec: "delete the charge-pump guard ring: a layout check must catch it"
    files: [tests/faults/guard_ring_deleted.py]
    tests: [tests/test_layout_cells.py::test_fault_c_deleted_ring_caught_by_the_guard_check]
  fault_net_short:
    kind: planted_fault
    spec: "a net shorted in the layout: LVS must fail"
    files: [tests/faults/short_in_dll.py]
    tests: [tests/test_layout_cells.py::test_fault_d_short_caught_by_lvs]
  fault_size_past_lvs_tolerance:
    kind: planted_fault
    spec: "one device's W or L (MOS, rppd) or w (cap_cmim) in a copy of the LVS reference scaled by 1 + 1.5 x the compare's relative tolerance: LVS alone must fail, naming the device and the parameter (and 1 + 0.5 x must match)"
    files: [tests/faults/lvs_size_past_tolerance.py]
    tests:
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[element_msw_w]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[element_msw_l]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[pump_mncp_na_w]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[pump_mncp_na_l]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[dll_cxct_w]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[pump_rxrb_w]
      - tests/test_lvs_damage.py::test_size_past_tolerance_fails_naming_device_and_parameter[pump_rxrb_l]
      - tests/test_lvs_damage.py::test_size_within_tolerance_matches[element_msw_w]
  fault_port_swap:
    kind: planted_fault
    spec: "in and out swapped on the element's .subckt line of the netlist the line and the tile are compared against: LVS of the line and of the tile must fail, naming the pins or where"
    files: [tests/faults/lvs_port_swap.diff]
    tests:
      - tests/test_lvs_damage.py::test_port_swap_fails_the_line_naming_the_pins
      - tests/test_lvs_damage.py::test_port_swap_fails_the_tile_naming_where
  fault_driver_sequencing:
    kind: planted_fault
    spec: "tap changes must be glitch-free, following the pass/turn/post-turn sequencing: a driver that switches the new post-turn cell at once must fail the glitch check"
    files: [tests/faults/t_early.diff]
    tests: [tests/test_line.py::test_planted_fault_post_turn_before_turn_is_caught]

  # ---------------------------------------------------------------- hand-over views (build order 6)
  view_symbol:
    kind: view
    spec: "symbol"
    files: [xschem/egret_tile.sym]
    tests: [tests/test_views.py::test_tile_schematic_files_are_generated, tests/test_views.py::test_tile_pin_directions]
  view_lef:
    kind: view
    spec: "LEF"
    files: [docs/egret_tile.lef]
    tests: [tests/test_views.py::test_lef_matches_layout, tests/test_views.py::test_committed_lef_is_current]
  view_verilog_tdc:
    kind: view
    spec: "a behavioural Verilog model of the TDC"
    files: [verilog/egret_tdc.v]
    tests: [tests/test_verilog_model.py::test_model_codes_agree_with_transistor_level]
  view_datasheet:
    kind: view
    spec: "a datasheet"
    files: [docs/datasheet.md]
    tests: [tests/test_datasheet.py::test_main_writes_the_file_and_fails_loudly]
    checks: ["egret_taps.views.datasheet:committed_is_current", "egret_taps.layout.area_check:committed_datasheet_current"]

  # ---------------------------------------------------------------- sign-off runs (make signoff)
  signoff_45_corners:
    kind: signoff
    spec: "every row at 1.2 V +-10 %, -40..85 degC and every process corner (45 PVT corners), pre- and post-layout"
    checks: ["egret_taps.unmet:signoff_covers_every_row"]
  monte_carlo_pre_layout:
    kind: signoff
    spec: "30 fixed-seed Monte Carlo samples, schematic"
    tests:
      - tests/test_line.py::test_dnl_inl_monte_carlo[typical]
      - tests/test_line.py::test_dnl_inl_monte_carlo[slow_cold]
      - tests/test_line.py::test_dnl_inl_monte_carlo[fast_hot]
  monte_carlo_post_layout:
    kind: signoff
    spec: "30 fixed-seed Monte Carlo samples on the extracted line"
    checks: ["egret_taps.unmet:signoff_has_post_layout_monte_carlo"]
  dll_monte_carlo:
    kind: signoff
    spec: "the DLL under mismatch (static error of the locked loop; the specification's Monte Carlo where matching matters)"

  # ---------------------------------------------------------------- next release
  envelope_detector:
    kind: next_release
    spec: "an envelope detector that fronts the line"
  nanowatt_comparator:
    kind: next_release
    spec: "a nanowatt dynamic comparator that fronts the line"
  trim_4bit:
    kind: next_release
    spec: "a 4-bit trim of the hold capacitor and charge-pump current"
  analog_observation_mux:
    kind: next_release
    spec: "an analog observation mux"
  pad_frame:
    kind: next_release
    spec: "a pad frame that instances sg13g2_io cells"
  bench_measurement_plan:
    kind: next_release
    spec: "a written bench-measurement plan covering the reference clock, the tap sweep and leakage readout"
