Mutants of the measurement code
===============================

.. Written by tests/mutants/run.py (make mutants); do not edit.

Each mutant is one realistic slip in one line of the measurement code, listed with its reason in
tests/mutants/. The whole pytest suite is run on a copy of the tree with the mutant applied, and
the mutant is caught when a test fails. A missed mutant stays listed here as a miss.

173 of 173 mutants were caught in revision f8d1798 with uncommitted changes.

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
   * - sense_split_at_sae
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_column_read_known_answers
   * - sense_stair_rise_as_measured
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_main_prints_the_known_offset_split_and_ratio[0.0053-5.25]
   * - sense_stair_level_at_supply
     - poisebank/sense.py
     - caught
     - tests/test_sense.py::test_main_prints_the_known_offset_split_and_ratio[0.0053-5.25]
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
   * - model_act_to_wlen_from_the_wordline
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_prints_every_parameter[reads0]
   * - model_dwl_pair_counted_to_ground
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_pair_wires_keep_the_coupling_apart[False]
   * - model_timer_act_after_wlen
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_bench_passes_edges_and_lead_between_decks
   * - model_timer_fifteen_columns
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_timer_deck_holds_the_read_path_and_sixteen_columns
   * - model_timer_iso_unloaded
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_timer_deck_holds_the_read_path_and_sixteen_columns
   * - model_sense_iso_open
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_sense_deck_ties_iso_to_sae
   * - model_column_dummy_pair_on
     - poisebank/model_bench.py
     - caught
     - tests/test_model_bench.py::test_column_deck_opens_the_amplifier_and_shuts_every_row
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
   * - skew_late_run_reads_the_first_raw
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_each_run_reads_its_own_raw
   * - skew_late_pull_is_the_low_level
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_late_run_known_answers
   * - skew_second_run_at_act_edge
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_bench_moves_wr_late_in_the_second_run[late_wr-21.25]
   * - skew_gate_on_the_drain
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_gate_widths_by_model_and_length
   * - skew_gate_lengths_merged
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_gate_widths_by_model_and_length
   * - skew_loads_of_one_column
     - poisebank/skew.py
     - caught
     - tests/test_model_bench.py::test_timer_deck_holds_the_read_path_and_sixteen_columns
   * - skew_iso_unloaded
     - poisebank/skew.py
     - caught
     - tests/test_model_bench.py::test_timer_deck_holds_the_read_path_and_sixteen_columns
   * - skew_dwlb_wires_dropped
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_array_loads
   * - skew_amplifier_outputs_low
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_bench_holds_the_read_path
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
   * - skew_late_split_loss_sign
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_late_run_known_answers
   * - skew_late_wen_window_of_the_lone_read
     - poisebank/skew.py
     - caught
     - tests/test_skew.py::test_late_run_wen_that_opens_in_the_late_read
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
     - poisebank/read_cycle.py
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
     - poisebank/read_cycle.py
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
   * - critical_path_wlen_stage_from_wl
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - critical_path_largest_split
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - critical_path_fastest_sae
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - critical_path_words_unchecked
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_wrong_word_in_a_solid_read_fails
   * - stray_edges_cancel
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_stray_edges_are_counted
   * - stray_edges_outside_ignored
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_stray_edges_are_counted
   * - stray_edges_at_10_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_stages_take_the_first_crossing_after_the_edge
   * - stray_edges_dwl_in_writes
     - poisebank/read_cycle.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_reads_every_bit
   * - overlap_wordline_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_stray_edges_and_precharge_overlap
   * - overlap_open_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_stray_edges_are_counted
   * - overlap_complement_at_10_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_precharge_overlap_is_timed
   * - overlap_points_only
     - poisebank/read_cycle.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_stray_edges_and_precharge_overlap
   * - overlap_without_dummy_row
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_precharge_overlap_is_timed
   * - overlap_precharge_off
     - poisebank/read_cycle.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_reads_every_bit
   * - split_sign_swapped
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - split_inputs_at_sae
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - split_iso_at_10_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - split_bit_of_next_column
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - rise_time_first_10_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_rise_from_10_to_90_percent
   * - rise_time_to_80_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - lowest_ends_not_interpolated
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_lowest_bitline_in_a_window[1.5-6.5-0.7]
   * - lowest_whole_run
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - power_lowest_of_first_read
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - checkerboard_stray_of_last_stretch
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_stray_edges_and_precharge_overlap
   * - checkerboard_overlap_of_last_stretch
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_stray_edges_and_precharge_overlap
   * - checkerboard_edges_of_stopped_run
     - poisebank/checkerboard.py
     - caught
     - tests/test_checkerboard.py::test_whole_run_counts_reruns
   * - power_energy_read_for_write
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_energy_first_read
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_energy_next_cycle
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_energy_high_phase
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_meter_sign
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_energy_of_supply_sign
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_metered_one_sided
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_meters_within_one_percent_of_the_supply[0.011-False]
   * - power_metered_tolerance_ten_percent
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_meters_within_one_percent_of_the_supply[-0.011-False]
   * - power_metered_whole_run
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_known_power_with_every_word_right
   * - power_meters_not_loaded
     - poisebank/post/power.py
     - caught
     - tests/test_power.py::test_missing_meter_fails[array]
   * - core_unassigned_instance_passes
     - spice/gen_poisebank_core.py
     - caught
     - tests/test_power_core.py::test_block_in_no_group_fails
   * - core_supply_outside_meters_passes
     - spice/gen_poisebank_core.py
     - caught
     - tests/test_power_core.py::test_device_on_vdda_fails
   * - core_unfed_group_passes
     - spice/gen_poisebank_core.py
     - caught
     - tests/test_power_core.py::test_group_that_takes_no_supply_fails
   * - iso_after_sae_open_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - iso_after_sae_sae_down_at_90_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - iso_after_sae_sign
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - iso_after_sae_open_before_close
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_iso_after_sae[knots3--270.0]
   * - iso_after_sae_down_before_fired
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_iso_after_sae[knots4--270.0]
   * - wordline_close_wordline_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - wordline_close_complement_at_10_percent
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - wordline_close_earlier_of_pair
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - wordline_close_from_iso_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - wordline_close_wordline_before_iso
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_wordline_close_without_its_crossing_fails[knots1-wl15]
   * - high_inputs_swapped
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - input_share_iso_at_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_input_share_where_iso_closes
   * - input_share_inverted
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - input_share_zero_split_passes
     - poisebank/read_cycle.py
     - caught
     - tests/test_read_cycle.py::test_input_share_without_a_bitline_split_fails[pulled1]
   * - input_share_bitlines_reversed
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - quiet_cycles_writes_only
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - quiet_cycles_every_read
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - q_held_first_half
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_q_that_moves_late_in_the_write_fails
   * - first_falling_rises
     - poisebank/read_cycle.py
     - caught
     - tests/test_critical_path.py::test_latest_of_the_32_edges[critical_path_worst_first.raw-1-sae_to_q0]
   * - critical_path_close_least
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_iso_after_sae_greatest
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
   * - critical_path_read_bitline_greatest
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_high_input_greatest
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_write_input_greatest
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_lowest_input_of_each_write[1.02-0.98]
   * - critical_path_write_inputs_of_split_columns
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_high_inputs_of_split_columns
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_share_of_better_read
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_share_greatest
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_numbered_from_zero
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_close_of_every_read[forward]
   * - critical_path_held_in_writes_only
     - poisebank/post/critical_path.py
     - caught
     - tests/test_critical_path.py::test_post_prints_its_figures
