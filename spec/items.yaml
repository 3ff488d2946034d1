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
    files: [egret_taps/benches/element_jitter.py, xschem/egret_element_tb_noise.sch, xschem/egret_element_tb_jitter.sch]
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

  # ---------------------------------------------------------------- second methods (issue 17)
  # Not the specification's words but the field's rule every figure above is held to: each
  # reported figure computed a second, independent way and held to the first within a
  # tolerance that tells a factor of 2 (egret_taps.crosscheck); each has its CI check on the
  # run CI does and a test on stored results (tests/cases/second_methods/) where a doubled
  # value, swapped edges (or inputs) and min for max fail the check.
  second_method_delay:
    kind: second_method
    spec: "delay, tuning ratio, fall shift: the crossings of the saved waveform of the same run (before and after layout) and an inverter-driven bench at typical"
    files: [egret_taps/delay_check.py, xschem/egret_element_tb_inv.sch, tests/cases/second_methods/element_delay.json]
    tests:
      - tests/test_element.py::test_delay_from_the_saved_waveforms_agrees_with_meas
      - tests/test_element.py::test_delay_with_an_inverter_driver_agrees_with_the_element_driven_bench
      - tests/test_pex.py::test_element_post_layout_delay_from_the_saved_waveforms_agrees_with_meas
      - tests/test_delay_check.py::test_swapped_edges_fail_on_either_side[typical]
      - tests/test_delay_check.py::test_min_for_max_in_the_tuning_ratio_fails[typical-min/max]
      - tests/test_delay_check.py::test_min_for_max_in_the_fall_shift_fails[typical]
      - tests/test_delay_check.py::test_a_doubled_delay_fails_on_either_side[typical]
  second_method_energy:
    kind: second_method
    spec: "energy per edge: a charge model (node capacitances from the operating point times each node's swing, plus the crowbar charge) and the energy of a whole input period against the two edges' sum"
    files: [egret_taps/energy_model.py, tests/cases/second_methods/energy_edge.json]
    tests:
      - tests/test_element.py::test_energy_per_edge
      - tests/test_pex.py::test_element_post_layout_energy_second_methods
      - tests/test_energy_second_methods.py::test_a_doubled_bench_charge_fails_at_that_corner_and_edge_only[rise]
      - tests/test_energy_second_methods.py::test_swapped_edges_fail
      - tests/test_energy_second_methods.py::test_the_best_point_taken_for_the_worst_fails[rise]
  second_method_leakage:
    kind: second_method
    spec: "leakage: the sum of every transistor's terminal currents on the supply nets at the same operating point, per input state, control point and multiplexer code; the hand analysis's line-leakage comparison"
    files: [egret_taps/devcurrents.py, tests/cases/second_methods/leakage.json]
    tests:
      - tests/test_line.py::test_leakage_line_with_mux
      - tests/test_element.py::test_leakage_of_sixteen_elements
      - tests/test_hand_analysis.py::test_predictions_agree_with_simulation
      - tests/test_leakage_second_method.py::test_min_for_max_fails_the_figure[typical]
      - tests/test_leakage_second_method.py::test_factor_of_two_fails_the_figure[2.0-typical]
      - tests/test_leakage_second_method.py::test_swapped_state_fails[typical]
  second_method_dll_lock:
    kind: second_method
    spec: "DLL lock time: the same waveform judged by an independent script that reads only tap0, tap16 and the reference"
    files: [egret_taps/lock_judge.py, tests/cases/second_methods/dll_lock.json]
    tests:
      - tests/test_dll.py::test_lock_judge_agrees_with_the_lock_bench
      - tests/test_dll_second_methods.py::test_swapped_taps_fail_the_judge[typical]
      - tests/test_dll_second_methods.py::test_swapped_edge_direction_fails_the_judge[typical]
      - tests/test_dll_second_methods.py::test_doubled_or_halved_lock_time_fails[2.0-typical]
      - tests/test_dll_second_methods.py::test_first_entry_into_the_window_taken_for_the_lock_fails
  second_method_hold_droop:
    kind: second_method
    spec: "hold droop: a direct simulation of the line's 16-element delay at v_lock and at v_lock + the measured droop voltage"
    files: [egret_taps/droop_direct.py, tests/cases/second_methods/dll_droop.json]
    tests:
      - tests/test_dll.py::test_direct_droop_agrees_with_the_droop_figure
      - tests/test_dll_second_methods.py::test_tampered_droop_fails[drift doubled-typical]
      - tests/test_dll_second_methods.py::test_tampered_droop_fails[smaller history-typical]
  second_method_dnl_inl:
    kind: second_method
    spec: "DNL/INL: the Pelgrom estimate from the device areas and the Verilog model's code histogram from the same tap delays"
    files: [egret_taps/analysis/pelgrom_dnl.py, egret_taps/views/code_density.py, tests/cases/second_methods/line_dnl_inl.json]
    tests:
      - tests/test_line.py::test_dnl_inl_pelgrom_crosscheck[typical]
      - tests/test_line.py::test_dnl_inl_pelgrom_crosscheck[slow_cold]
      - tests/test_line.py::test_dnl_inl_pelgrom_crosscheck[fast_hot]
      - tests/test_line.py::test_dnl_inl_code_density_crosscheck[typical]
      - tests/test_line.py::test_dnl_inl_code_density_crosscheck[slow_cold]
      - tests/test_line.py::test_dnl_inl_code_density_crosscheck[fast_hot]
      - tests/test_dnl_inl_second_methods.py::test_pelgrom_a_doubled_or_halved_monte_carlo_sigma_fails[typical-dnl_sigma_lsb-doubled]
      - tests/test_dnl_inl_second_methods.py::test_code_density_least_for_the_worst_fails[typical-dnl]
      - tests/test_dnl_inl_second_methods.py::test_code_density_two_taps_swapped_fail[typical]
  second_method_jitter:
    kind: second_method
    spec: "jitter: fixed seeds (the same draws run after run), and the element's edge jitter at typical against the estimate from the delay's response to held source values integrated over the source's density"
    files: [egret_taps/jitter_check.py, xschem/egret_element_tb_jitter.sch, tests/cases/second_methods/element_jitter.json]
    tests:
      - tests/test_element.py::test_jitter_trnoise_sized_from_noise_agrees_and_is_reported
      - tests/test_jitter.py::test_seeded_trrandom_gives_the_same_samples_run_after_run_and_another_seed_others
      - tests/test_jitter.py::test_swapped_edges_fail_the_cross_check
      - tests/test_jitter.py::test_a_doubled_jitter_fails_its_check_and_only_its_own[rise]
      - tests/test_jitter.py::test_the_minimum_delay_case_taken_for_the_maximum_delay_one_fails
  second_method_areas:
    kind: second_method
    spec: "areas: the GDS bounding box read back, the LEF SIZE and the datasheet's figure, three ways"
    files: [egret_taps/layout/area_check.py, tests/cases/second_methods/areas.json]
    tests:
      - tests/test_views.py::test_areas_three_ways
      - tests/test_area_crosscheck.py::test_tile_width_and_height_swapped_in_the_bench_fails_every_tile_check
      - tests/test_area_crosscheck.py::test_element_area_doubled_in_the_bench_fails_all_three
      - tests/test_area_crosscheck.py::test_stale_datasheet_figures_fail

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
