Mutants of the measurement code
===============================

.. Written by tests/mutants/run.py (make mutants); do not edit.

Each mutant is one realistic slip in one line of the measurement code, listed with its reason in
tests/mutants/. The whole pytest suite is run on a copy of the tree with the mutant applied, and
the mutant is caught when a test fails. A missed mutant stays listed here as a miss.

83 of 83 mutants were caught in revision 6779c11.

.. list-table::
   :header-rows: 1
   :widths: 22 18 12 48

   * - mutant
     - file
     - outcome
     - first failing test, or what the slip does
   * - sense_ratio_split_in_mv
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_main_prints_the_known_offset_split_and_ratio[0.0053-5.25]
   * - node_current_error_sign
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - sense_offset_printed_from_coarse
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_main_prints_the_known_offset_split_and_ratio[0.0053-5.25]
   * - sense_column_cells_rail_at_80pct
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_column_cell_near_its_rail[0.89-False]
   * - sense_q_end_at_20pct
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_read_zero_near_its_bound[0.11-False-v(q)-Q
   * - sense_read_cell_end_at_half
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_read_zero_near_its_bound[0.11-False-v(xr15.q)-flipped]
   * - offset_read_at_sae_half_fall
     - poisebank/offset.py
     - caught
     - tests/test_offset.py::test_decision_is_read_at_the_90_percent_point_of_the_sae_fall
   * - offset_resolved_at_quarter_supply
     - poisebank/offset.py
     - caught
     - tests/test_offset.py::test_unresolved_pulse
   * - offset_balanced_step_at_the_end
     - poisebank/offset.py
     - caught
     - tests/test_offset.py::test_balanced_step_rule_refuses[made0]
   * - offset_cut_pulse_at_90pct
     - poisebank/offset.py
     - caught
     - tests/test_offset.py::test_run_that_starts_inside_a_sae_pulse[0.55-True]
   * - node_current_read_bitline_direction
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - node_current_write_error_against_read
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - node_current_state_nodes_swapped
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - node_current_i_read_from_cell
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - node_current_write_access_direction
     - poisebank/node_current.py
     - caught
     - tests/test_node_current.py::test_figures_of_known_devices
   * - snm_sweep_end_within_5pct
     - poisebank/post/snm.py
     - caught
     - tests/test_snm.py::test_sweep_ends_just_outside_one_percent[0.0-1.2-1.22]
   * - snm_side_from_diagonal
     - poisebank/snm.py
     - caught
     - tests/test_butterfly_plot.py::test_square_of_a_coarse_smooth_butterfly
   * - wm_ramp_end_dropped
     - poisebank/post/write_margin.py
     - caught
     - tests/test_write_margin.py::test_post_finds_flips_at_both_ends_of_the_ramps
   * - wm_precharge_at_half
     - poisebank/post/write_margin.py
     - caught
     - tests/test_write_margin.py::test_bitline_near_its_precharge_level[0.94-False]
   * - wm_ground_at_10pct
     - poisebank/post/write_margin.py
     - caught
     - tests/test_write_margin.py::test_bitline_near_ground_at_the_ramp_end[0.06-False]
   * - wm_interpolated_from_after
     - poisebank/post/write_margin.py
     - caught
     - tests/test_write_margin.py::test_trip_voltage_of_a_known_flip[wm_trip_600mv.csv-0.6]
   * - wm_state_check_at_zero
     - poisebank/post/write_margin.py
     - caught
     - tests/test_write_margin.py::test_state_at_the_ramp_start_near_half_the_supply[0.49-False]
   * - ncurve_crossings_at_least_three
     - poisebank/ncurve.py
     - caught
     - tests/test_ncurve.py::test_curve_that_crosses_zero_other_than_three_times_fails[currents1-4]
   * - ncurve_sinm_from_whole_curve
     - poisebank/ncurve.py
     - caught
     - tests/test_ncurve.py::test_curve_of_the_other_node_swaps_nothing
   * - leakage_resolved_at_window_end
     - poisebank/post/leakage.py
     - caught
     - tests/test_leakage.py::test_run_that_stops_early_fails
   * - model_act_width_without_share
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_address_lead_sign
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_address_first_bit
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_wlen_to_wordline_from_act
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_sae_whole_delay
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_sae_width_without_share
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_read_current_is_node_voltage
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_wire_of_the_lighter_bitline
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_split_on_wire_capacitance
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_slope_not_a_share
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_sense_faster_polarity
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_access_of_last_read
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads1]
   * - model_error_over_model
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - skew_new_line_at_half
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_new_line_that_stops_under_ninety_percent
   * - skew_old_line_at_twenty
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_known_margin_stray_and_bitline
   * - skew_wlen_at_ninety
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_known_margin_stray_and_bitline
   * - skew_wlb_overshoot_ignored
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_stray_share_near_a_tenth[v(wlb7)-1.33-0.10833333333333334-7]
   * - skew_lowest_bitline_to_act_fall
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_known_margin_stray_and_bitline
   * - skew_q_high_at_half
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_q_level_near_ninety_percent[0.89-16]
   * - flow_act_latest_rise
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_act_takes_the_earliest_of_its_rises[lines0]
   * - flow_group_min_arrival
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_figures
   * - flow_skew_sign
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_figures
   * - flow_first_route_iteration
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_violations_of_the_last_iteration
   * - flow_slack_kinds_swapped
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_figures
   * - flow_both_corners_in_one_report
     - poisebank/flow.py
     - caught
     - tests/test_flow.py::test_report_of_both_corners_fails
   * - logic_failures_optional
     - poisebank/logic.py
     - caught
     - tests/test_logic.py::test_bench_output_that_must_fail[bench_no_failures_line.log-did
   * - logic_signed_count
     - poisebank/logic.py
     - caught
     - tests/test_logic.py::test_bench_output_that_must_fail[bench_negative_count.log-garbled]
   * - logic_reset_unknowns_optional
     - poisebank/logic.py
     - caught
     - tests/test_logic.py::test_reset_output_that_must_fail[reset_no_summary.log-did
   * - checkerboard_bits_ok_ignores_wrong
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_with_wrong_bits[faults0-255]
   * - march_cells_failed_zero
     - poisebank/march.py
     - caught
     - tests/test_march.py::test_whole_run_counts_failed_cells[faults0-1]
   * - stretches_sample_after_edge
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_every_bit_right[checkerboard_right.raw]
   * - checkerboard_errors_count_words
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_with_wrong_bits[faults1-254]
   * - checkerboard_inverse_pass_late
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_reads_every_bit
   * - stretches_reruns_of_last_stretch
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_reruns
   * - stretches_resolved_at_last_access
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_with_a_cell_unresolved_at_a_stretch_start_fails
   * - stretches_rows_not_carried
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_reads_every_bit
   * - stretches_latch_not_inverted
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_each_stretch_starts_from_the_state_the_one_before_left
   * - stretches_cells_transposed
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_a_cell_between_the_rails_is_not_carried
   * - stretches_flop_nodes_swapped
     - poisebank/stretches.py
     - caught
     - tests/test_checkerboard.py::test_flop_pairs_name_the_slave_loop
   * - march_bits_read_of_accesses
     - poisebank/march.py
     - caught
     - tests/test_march.py::test_whole_run_fails_no_cell
   * - march_stretch_drops_last_access
     - poisebank/march.py
     - caught
     - tests/test_march.py::test_whole_run_fails_no_cell
   * - levels_high_at_half
     - poisebank/access.py
     - caught
     - tests/test_access.py::test_levels_just_inside_and_outside_10_and_90_percent
   * - levels_low_at_20_percent
     - poisebank/access.py
     - caught
     - tests/test_access.py::test_levels_just_inside_and_outside_10_and_90_percent
   * - crossings_miss_exact_level
     - poisebank/access.py
     - caught
     - tests/test_access.py::test_crossings_rising_and_falling
   * - edge_delays_window_closed_at_launch
     - poisebank/access.py
     - caught
     - tests/test_access.py::test_edge_window_is_open_at_launch_and_closed_at_end
   * - held_share_20_percent
     - poisebank/access.py
     - caught
     - tests/test_access.py::test_held_trace_that_moves
   * - resolved_split_at_80_percent
     - poisebank/resolved.py
     - caught
     - tests/test_leakage.py::test_cell_near_full_swing_when_the_window_opens[0.89-False]
   * - stored_bits_split_at_80_percent
     - poisebank/resolved.py
     - caught
     - tests/test_checkerboard.py::test_stored_split_just_inside_and_outside_90_percent
   * - critical_path_last_stage_crossing
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_stages_take_the_first_crossing_after_the_edge
   * - critical_path_held_half_period
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_q_that_moves_late_in_the_write_fails
   * - critical_path_best_edge
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - power_sign_of_current
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_window_one_cycle_short
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_words_of_reads
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - reset_wl0_rise_only
     - poisebank/post/reset_access.py
     - caught
     - tests/test_reset_access.py::test_wl0_that_moves_after_reset[reset_access_wl0_undershoot.raw-0.05]
   * - reset_wl0_from_release
     - poisebank/post/reset_access.py
     - caught
     - tests/test_reset_access.py::test_wl0_window_runs_from_reset_to_the_read_of_row_0[reset_access_wl0_at_reset.raw-0.3]
   * - reset_wl0_through_read
     - poisebank/post/reset_access.py
     - caught
     - tests/test_reset_access.py::test_row_0_read_back_and_wl0_low
   * - reset_row0_sampled_in_next_read
     - poisebank/post/reset_access.py
     - caught
     - tests/test_reset_access.py::test_row_0_read_back_and_wl0_low
