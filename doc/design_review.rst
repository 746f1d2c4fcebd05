Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the plan. Each
finding below is a case that fails on the plan as first written, with the fix taken and the test or run
that now covers it. Rows 11 and 12 come from a second reading of the plan and the specification, and
rows 13 to 20 from the review of the first landing, which read its code and reran its benches. Rows 21 to
26 come from a mutation run of the measurement code of revision 2648cdd (40 single slips, of which the
pytest suite caught 23) and a reading of its tests, and rows 27 to 29 from the tests written for them. Rows
30 to 38 come from a review of the read path of revision 2648cdd, which measured it on the extracted
array, and rows 39 to 44 from the review of the changed plan that followed, before any of it was
built. Rows 45 to 53 come from a review of revision ca4e123 with waveforms (critical_path at tt and
both ends of ss_cold, power at tt with a meter in each block group's supply, skew at ff_hot), and rows
54 to 57 from the reading of the planned repairs that followed it. Their figures are from the
clean-clone run of revision a3a9fbb: critical_path, power and the checkerboard on the extracted array,
the rest of the macro and the sense and skew benches on the schematic. Row 58 comes from a
whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Q follows every write. With sae low the isolation pMOS are on, so so and sob follow the bitline
       that the write driver pulls low, and a latch with no enable takes the written word about 1.5 ns
       into the write.
     - fatal
     - dout_latch sets or resets only while sae is high (a NAND set-reset latch whose set and reset
       inputs are gated by sae).
     - critical_path holds every Q bit during its write of row 15 and fails the run if one moves by more
       than 10% of VDDA (``poisebank.access.held``).
   * - 2
     - The dummy wordline row reads with every row. Dummy cells on the real bitlines that are never
       written turn on before the real row, and every row whose data differs from theirs reads wrong.
     - fatal
     - The dwl row's access devices go to vddc on the bl side and to vss on the blb side, never to a
       bitline, so that a dwl pulse draws no read current.
     - checkerboard presets every ring cell to the inverse of row 0, so a ring or dwl cell that reached
       a column would show as bit errors. LVS of the drawn array (signoff/tg8t_array.toml) matches the
       schematic, in which every dwl cell's access devices go to vddc and vss.
   * - 3
     - critical_path had no sure Q edge. A write then a read of the critical cell can read back what Q
       already holds, and a bit with no crossing drops out of the worst pick.
     - serious
     - The array is preset by .ic (row 0 the inverse of row 15, row 1 equal to it). The bench reads
       row 0, row 15, writes the inverse to row 15, reads row 1 and row 15, and takes the worst of 32
       edges.
     - ``edge_delays`` raises when a bit has no edge, tested on a Q trace with one bit that never
       toggles. critical_path prints q_edges = 32.
   * - 4
     - The model's sense delay left out sae_timer, so the model would run about 0.35 ns fast on 1.6 ns.
     - serious
     - The model takes wordline-to-sae from a sae_timer simulation at the corner.
     - The model bench simulates sae_timer under its dummy row at the corner and passes wordline to
       sae to the model; model_agreement (tt) and model_agreement_ss_cold judge the model's access
       time against the extracted critical path.
   * - 5
     - Unwritten cells sit at their metastable point, where each draws tens of microamperes, so leakage
       and power read far high.
     - fatal for two rows
     - Every bench sets every cell that it does not write by .ic and counts the resolved cells (more than
       0.9 VDDA between the nodes) when its window opens. A figure taken with an unresolved cell fails.
     - checkerboard, critical_path, power and leakage print resolved_cells and fail below 256.
   * - 6
     - write_margin started from a state that mismatch chose, so half the samples had nothing to flip.
     - serious
     - The state is set by .ic and checked, each side is swept to 0 V in turn, the smaller margin is
       kept, and a side that never flips gives 0 mV.
     - tests/test_write_margin.py, with a case whose state was forced the wrong way.
   * - 7
     - Reset in the middle of an access wrote row 0, since an asynchronous clear of the address pulsed
       WL[0] while the bitlines held row 15's data.
     - serious
     - RST_N clears only the act flops asynchronously, through a two-flop release synchroniser. The
       address, write and data registers clear synchronously, and wlen falls with act at once.
     - reset_access bench, judged at all five corners by the rows reset_row0_kept (16 bits) and
       reset_wl0_quiet (WL0 under 10% of VDDA).
   * - 8
     - The leakage budget left out the dummy ring, 68 of the 324 cells.
     - serious
     - The budget is 1.8 nA a cell over 324 cells, and the ring's wordline pairs are held off.
     - leakage prints ring_ua apart, from one lone cell under each of the ring's two biases.
   * - 9
     - The CPU budget did not close.
     - serious
     - critical_path presets the array and runs 8 cycles, sense finds the offset in one staircase
       transient, and planted faults aim at short benches.
     - The CPU minutes of each bench at tt are recorded in the CPU budget note. Scaled to a whole
       sign-off run they come to about 460 CPU minutes, still twice CI's 30-minute aim on 8 cores, with
       the sense column as the largest share.
   * - 10
     - The access plan did not close once the sequencer's flop and the amplifier's bitline load were
       counted.
     - minor
     - Re-budgeted to 3.2 ns at ss_cold extracted, 35 fF a bitline, and wlen delayed by a replica of the
       address path.
     - critical_path prints the stage delays at every corner and both temperature ends.
   * - 11
     - The routed sequencer can deliver ra, wr or wd after act. The replica in access_ctrl covers only
       the predecoder, and the flow's slack at a 20 ns period would still pass with ra late by 1 ns,
       so wlen could rise on a mixed address with wen on.
     - serious
     - The SDC makes act a generated clock once the tree is built and requires ra, wr and wd to arrive
       before its rising edge in the same cycle. The routed skew is at most -0.085 ns (ra at the fast
       corner). The whole-macro benches do not run the routed netlist yet.
     - The flow bench's rows seq_skew_* at both flow corners. The skew bench drives the core's blocks,
       on the extracted array's wire capacitance, from a write of row 0 into a read of row 15 with ra
       and wr changing at act's own edge, the latest that the constraints allow, and is judged at all
       five corners by skew_address_margin, skew_wordline_quiet, skew_late_write_bitline and
       skew_column_bits (margin 265 ps at tt and 186 ps at ff_hot). In scratch runs with ra and wr
       0.25 ns after act, wlen rose 17 and 62 ps before the address settled at fs_hot and ff_hot, and
       wen stayed open for up to 0.2 ns into the read and pulled bl by 0.3 to 0.5 V at tt, fs_hot and
       ff_hot. At ff_hot a wr 0.10 ns late moved bl by under 0.2 mV and one 0.15 ns late by 52 mV, so
       the core's own tolerance of a late wr is about 0.1 ns, on top of the routed lead of 0.085 ns.
   * - 12
     - Accesses on the first two rising edges after reset are lost, because the act flops are still held
       by the release synchroniser, and nothing tells the user.
     - minor
     - The pin table in the README states that the first access accepted is on the third rising edge
       after RST_N rises, with a timing diagram, and every whole-macro bench starts its accesses on that
       edge.
     - checkerboard's first stretch starts from reset and writes row 0 on exactly the third edge over a
       preset inverse, so a dropped access shows as 16 bit errors. The logic bench checks the same
       edge and that accesses on the first two are dropped.
   * - 13
     - Post scripts without tests. critical_path, checkerboard, leakage, power and sense had no test,
       and 18 of 38 small mutations of the measurement code passed every test (the smallest Q delay
       picked, access_ns, leakage or power halved, the split doubled or taken at the wrong sae edge,
       any defined level counted as right, Q sampled 0.5 ns after launch).
     - serious
     - Each post has a known-answer test on raw files typed out by tests/cases/make_cases.py from a
       behavioural run of the schedule, with its missing, cut-short and garbled inputs. The worst-case
       picker is tried on unequal samples in every order, and the raw reader on a NaN and a negative
       trace.
     - tests/test_checkerboard.py, test_critical_path.py, test_leakage.py, test_power.py,
       test_reset_access.py, test_sense.py, test_worst.py, test_raw.py. All 43 mutations tried on a
       scratch copy, the six above among them, fail at least one test.
   * - 14
     - The power figure passed from a run that did nothing. The post checked only the preset cells,
       so a sequencer that accepted no access still gave a low power, and the checkerboard's latches
       started at 0, which row 0's even bits expect.
     - serious
     - The power post checks each read's Q word against the row it read and each written row's
       cells at the end of the run. Every whole-macro bench presets its output latches to the inverse
       of the word its first read expects, so every Q bit must move.
     - tests/test_power.py, with runs that write nothing and accept nothing. power prints
       words_checked and bits_checked.
   * - 15
     - Benches that guard findings 7 and 10 judged nothing. reset_access only printed, decoder_path and
       wl_skew had no bound and ran at tt only, decoder_path loaded WLB with 0.15/0.2 um pMOS where the
       cell's access pMOS is 0.15/0.4 um, wl_skew loaded the pair with plain capacitors (12.1 ps at tt
       against 16.3 ps for a real row), and the nets from the sequencer to the core had no wire load.
     - serious
     - Rows of the project's own at all five corners: reset_row0_kept, reset_wl0_quiet,
       precharge_off_before_wordline (at least 50 ps), precharge_on_after_wordline (above 0 ps),
       wordline_pair_skew (at most 30 ps) and wordline_far_slew (at most 100 ps). decoder_path's
       lumped gates have the cell's lengths, wl_skew drives a row of 16 cells and two ring sites on a
       split Metal1 wire, and act, wr, ra and wd carry 6 to 12 fF of wire each.
     - ``signoff run`` on signoff/poisebank.toml.
   * - 16
     - The cell sizing script repeated the sign-off. It wrote its own corner and mismatch header, ran
       ngspice, computed mean minus 3 sigma and kept a second copy of the cell.
     - minor
     - cell_sizing is a command bench that takes the cell from signoff's netlist, sets each
       candidate's sizes in its run folder and prints their figures; the statistics are signoff's.
     - ``make sizing``; doc/cell_sizing.rst.
   * - 17
     - Read SNM is not worst at ss for this cell, whose pMOS access disturbs the read: over 30
       samples at 85 C mean minus 3 sigma was 146 mV at sf_cold against 164 mV at ss_cold.
     - serious
     - read_snm is judged at every corner and both temperature ends (rows read_snm_tt,
       read_snm_sf_cold, read_snm_fs_hot, read_snm_ff_hot beside the locked ss_cold row), and
       read_snm and write_margin print each lobe and each side apart.
     - ``signoff run`` on signoff/poisebank.toml; doc/cell_sizing.rst.
   * - 18
     - Figures without their runs. The README's sense figures predated the last staircase change, and
       no committed record held the figures at the other corners.
     - minor
     - ``make signoff`` keeps each configuration's table, and ``make results`` writes them with the
       revision into doc/results.md, to which the README points.
     - doc/results.md.
   * - 19
     - ``make`` failed on a fresh machine until the Python packages were installed by a third command.
     - minor
     - ``make`` and ``make test`` install requirements.txt themselves, once a checkout.
     - .ci/run in a clean clone with an empty HOME.
   * - 20
     - CI did not fit two cores. A whole run took 431 CPU minutes, 275 of them in the sense bench,
       whose 650-device column was simulated through the whole 96 ns staircase.
     - serious
     - The column read and the staircases run as three short simulations of one sample; the
       whole-macro benches other than checkerboard preset the synchroniser and start on the first
       edge; the cell benches sweep coarsely. The checkerboard runs as five stretches of at most 16
       accesses, so no single simulation runs longer than 9 to 13 minutes.
     - doc/cpu_budget.rst: a whole run of revision e6ba020 took 290 CPU minutes, 175 of them in
       checkerboard, and one of 9b1f472 386 CPU minutes on a machine short of cores. The 200-minute
       budget is out of reach at the rows' corners and samples, and stands in signoff/pending with
       the analysis.
   * - 21
     - Command benches whose arithmetic no test ran. The sense margin's ratio could be taken with a unit
       slip in sense.py, and checkerboard's bits_ok could ignore its wrong bits, and every test still
       passed, because no test ran a command bench from its entry point.
     - serious
     - Each command bench that yields a row runs whole in a test, with ngspice faked and figures known
       in advance: checkerboard and March C- on a behavioural macro that runs each stretch from the
       state it is handed (``StretchMacro`` in tests/casefiles.py), sense.main on a fake latch that
       decides from the staircase sources in its deck, node_current on linear devices with a known
       node solution, and the model bench's main on synthetic block runs with known delays and charges.
       Each has runs that must fail (a wrong bit, an unresolved cell, a latch that never decides, Q that
       never falls, a missing trace).
     - tests/test_checkerboard.py, test_march.py, test_sense.py, test_node_current.py and
       test_model_bench.py. ``make mutants`` tries 83 slips listed in tests/mutants/ against the whole
       suite; doc/mutants.rst records the run.
   * - 22
     - Test cases far from every threshold. Unresolved cells sat exactly at VDDA/2, Q at a rail, write
       flips well inside the ramp and staircase outputs far from a tie, so a bound moved from 90% to 50%
       of VDDA passed.
     - serious
     - Cases just inside and just outside each bound the code applies: cell splits of 0.89 and 0.91 of
       VDDA, Q at 9, 11, 89 and 91%, a Q edge 30 ps either side of the sample instant, a crossing exactly
       at its level, so and sob 0.48 and 0.52 of VDDA apart when sae falls through 90%, write flips in the
       first step and at the last point, stray shares of 0.099 and 0.101, and counts one either side of
       their limits.
     - tests/test_access.py, test_resolved.py, test_checkerboard.py, test_offset.py, test_sense.py,
       test_write_margin.py, test_leakage.py, test_skew.py, test_power.py, test_reset_access.py,
       test_critical_path.py, test_flow.py and test_logic.py.
   * - 23
     - ``pytest.approx(x, rel=...)`` keeps an absolute tolerance of 1e-12, so every assert of a
       capacitance in farads passed for any value under 1 pF.
     - serious
     - Every ``pytest.approx`` gives its absolute tolerance, and capacitances are compared in fF.
     - tests/test_asserts.py fails on a ``pytest.approx`` without ``abs=``, on ``pytest.raises`` of any
       exception, and on an assert of a tuple or a constant, with cases of each.
   * - 24
     - ``python3 -m pytest`` in a fresh clone failed at a test that reads build/seq, which only
       ``make netlists`` wrote.
     - minor
     - ``make pytest`` builds the synthesised sequencer first.
     - ``make pytest`` in a fresh clone.
   * - 25
     - The README said that ``make results`` keeps doc/results.md, which was not in the tree.
     - minor
     - doc/results.md is kept, written by ``make results`` from the tables of a whole run.
     - tests/test_docs.py fails on any file that the README or a document in doc/ names and the tree
       lacks.
   * - 26
     - The datasheet printed every sampled row twice, since sign-off writes mean minus and mean plus
       3 sigma, with nothing to say which was judged.
     - minor
     - doc/gen_datasheet.py prints the judged figure with its statistic, and beside it the mean and
       sigma and the least and greatest sample, read from each sample's own log.
     - tests/test_datasheet.py, with both orders of the pair, an upper bound, a bound on the sigma, and
       missing samples or figures that must fail.
   * - 27
     - reset_access judged WL0 only from the release of RST_N, so a pulse on WL0 when reset clears the
       address, the hazard of finding 7, fell outside its window.
     - serious
     - The window opens when RST_N falls. In ``signoff sim signoff/poisebank.toml reset_access`` at the
       five corners (revision 12493ed) WL0 then peaks at 0.0026 of VDDA at worst (ff_hot), against the
       row's 0.1.
     - tests/test_reset_access.py, with WL0 pulses just inside and outside the window;
       reset_wl0_quiet at every corner.
   * - 28
     - The flow report skipped a detailed-route violations line that it could not read, and gave the
       count of an earlier iteration.
     - minor
     - An unreadable violations line fails the flow bench.
     - tests/test_flow.py.
   * - 29
     - The whole-macro posts counted resolved cells at a moment outside the run as the levels of its last
       point, because their interpolation clamped the time.
     - minor
     - Cells are read through the same interpolation as every other level, which refuses a moment
       outside the trace.
     - tests/test_checkerboard.py and test_leakage.py, with runs that end early or start late.
   * - 30
     - sae did not track the cells. It came from the dummy wordline through three long-channel
       stages, and the dummy row drew no cell current, so the split at sae ranged from 55 (sf_cold) to
       112 (fs_hot) offset sigmas, where 6 are needed, and cost about a third of the access time.
     - serious
     - Twelve replica cells on the dummy wordline pair discharge a replica bitline that carries a live
       bitline's devices and extracted wire, and a detector on it fires iso and sae. In the whole run
       of revision 017fb94 the split at the amplifier inputs where iso closes is 12.4 (ss_cold,
       sf_cold) to 14.1 (fs_hot) offset sigmas, a mean of 84 to 98 mV over 100 samples a corner.
     - sense_margin (at least 6 sigmas, locked) and sense_split_ceiling (at most 20) at every corner
       over 100 samples; tests/test_sense.py.
   * - 31
     - sae rose in 380 to 580 ps, and the isolation pMOS, driven by sae, stopped following the bitlines
       as soon as it started, so at ss_cold 85 C the amplifier saw about 207 mV of a 502 mV split.
     - serious
     - The isolation devices take iso, a signal of their own, and sae's driver is 48 um in eight
       fingers (doc/failures/wide_single_finger.rst).
     - sae_edge, at most 100 ps at ss_cold at both temperature ends (``critical_path.sae_edge_ps``);
       tests/test_critical_path.py.
   * - 32
     - The read ran full swing. The wordline stayed up until act fell, the low bitline reached 0 V in
       every read and precharge took 26.6% of the macro's power.
     - serious
     - The detector sets a read-done latch that drops wlen and the dummy pair, and precharge starts
       while act is still high (access_ctrl's pre_n takes done).
     - average_power_budget, at most 120 uW at tt, which stands unmet in signoff/pending at 185.4 uW
       (revision 017fb94) after three recorded attempts (doc/failures/power_budget.rst); power prints
       each read's lowest bitline voltage (``read_min_bitline_mv``, 149 mV at tt); tests/test_power.py.
   * - 33
     - Once wlen drops, precharge restores the replica bitline and the detector flips back, so sae
       would fall and wlen rise again on the same address with precharge on.
     - fatal
     - The read-done latch holds wlen and the dummy pair low and sae high until act falls.
     - read_single_edges (one rising edge each of wlen, dwl, sae and the selected WL a read, none of
       dwl or sae in a write, none of another row's WL) and precharge_wordline_overlap (pre_n never
       under 50% while a wordline pair is 10% off its rails), both at every corner on critical_path,
       and checkerboard_single_edges and checkerboard_precharge_overlap on the checkerboard's 64
       accesses; tests/test_read_cycle.py, test_critical_path.py and test_checkerboard.py.
   * - 34
     - The sense margin was not taken as the amplifier sees it: the offset with an 80 ps sae edge and
       both inputs at VDDA, the split on the bitlines, and a lone column with quiet neighbours, which
       overstates a solid word's split by about 1.24 times.
     - serious
     - The sense bench reads column 0 beside a column that reads the same 0 through the extracted
       8.54 fF coupling, takes the split at the amplifier inputs where iso closes, and runs the
       staircase at that common mode and with the measured sae edge.
     - tests/test_sense.py, with the split at sae or on the bitlines, a doubled edge or common mode
       that must fail.
   * - 35
     - The access time had no budget of its own beyond the specification's 5 ns, and no run showed
       where it went.
     - minor
     - critical_path prints clk to act, act to wlen, wlen to WL, WL to sae and sae to Q for each read
       of row 15. The address replica lost its copy of the predecoder line driver and the wordline
       driver its single wide fingers.
     - read_access_budget, at most 2.8 ns at ss_cold at both temperature ends.
   * - 36
     - wen followed act with no delay of its own, so a write driver could pull a bitline before the
       address settled. The macro relied on wr leading act by 0.085 ns at the fast corner, and runs
       with wr 0.25 ns after act failed at tt, fs_hot and ff_hot.
     - serious
     - wen is wlen, taken through two more inverters, and wr.
     - With wr 0.25 ns after act at every corner: skew_late_wr_column_bits, skew_late_wr_wen_quiet
       (wen's peak in the read) and skew_late_wr_split (split lost at sae), and skew_late_wr_bitline,
       which stands in signoff/pending at -12.3 mV at ff_hot with no write driver acting
       (doc/failures/late_wr_bitline.rst); tests/test_skew.py.
   * - 37
     - The amplifiers and latches followed the bitlines in a write: sob sat at 0.48 to 0.61 V through
       the high phase at tt and all 16 latch input inverters conducted, 0.56 pJ a write.
     - serious
     - iso closes the inputs from wr, before wen rises, and stays closed through the write, so so and
       sob stay at VDDA.
     - critical_path's check that Q holds through its write, at every corner; power at tt.
   * - 38
     - Neighbouring columns couple: blb of a column and bl of the next run 0.31 um apart in the drawn
       array, 8.54 fF of a 20.5 fF bitline, and every bench read alternating data, which favours the
       split.
     - serious
     - critical_path also reads solid ones (row 14) and solid zeros (row 13) and prints the split at
       the amplifier inputs and on the bitlines of columns 0, 7 and 15 for every pattern. The shield
       between columns is a change to the drawing and is not made here.
     - critical_path at every corner; at ss_cold and 85 C in the run of revision 017fb94 the solid
       words give 87 to 108 mV at the amplifier inputs of columns 0, 7 and 15 against 115 to 129 mV
       for the checkerboard.
   * - 39
     - Write isolation had no signal of its own: raising sae in a write would fire each amplifier on
       its own offset, and leaving it low kept the latch crowbar.
     - fatal
     - As row 37. The tail and dout_latch stay on sae.
     - As row 37.
   * - 40
     - Nothing held the end of a read until act fell.
     - fatal
     - As row 33.
     - As row 33.
   * - 41
     - The access budget had no room: 0.3 ns from WL to sae gave at least 22 offset sigmas at ss_cold
       85 C, and the blocks gave 0.5 ns from sae to Q.
     - serious
     - As row 35, with the split measured where isolation closes.
     - As row 35; critical_path prints the split at isolation close.
   * - 42
     - The read's precharge energy could not fall to 0.2 pJ, since the wordline is up for about 0.6 ns.
     - serious
     - The wordline falls from the read-done latch, and the power budget is 2.4 pJ a cycle (120 uW).
     - As row 32.
   * - 43
     - Neighbouring columns change the split 1.64 times with the data, and the sense bench's lone
       column overstated it.
     - serious
     - As rows 34 and 38.
     - As rows 34 and 38.
   * - 44
     - The dummy row had no complementary line (its wlb tied to vddc), so replica cells would lack a
       live cell's pMOS access current.
     - minor
     - The drawn dummy row's wlb is the pin dwlb, driven with dwl by a wl_driver like a live row's,
       and the replica cells sit on both lines.
     - sense_margin and sense_split_ceiling at every corner; LVS of the array.
   * - 45
     - iso opened 0.63 ns after act fell at tt, but sae only 1.41 ns after it (2.17 ns at ss_cold,
       -40 C), since sae_n rose through two 1 um pMOS in series into 50 um of gate. For about 0.8 ns
       the 16 latched amplifiers sank the precharged bitlines through the isolation pMOS, and
       precharge drew 1.11 pJ after act fell.
     - serious
     - iso_n is a NOR of the detector, sae and a write's hold, so iso opens only once sae is down, and
       sae's pull-down path is two 3 um pMOS in series into a 4 um nMOS on a 16 um driver. sae now falls
       0.4 to 0.8 ns after act.
     - iso_after_sae, iso under 90% only after sae is under 10% at the end of every read, at every
       corner and both temperature ends; 139 ps at worst (ff_hot, -40 C); tests/test_read_cycle.py and
       test_critical_path.py.
   * - 46
     - The wordline stayed open 0.48 ns (tt) to 0.77 ns (ss_cold) after sae, because the detector
       reached it through seven gates against two for iso, and the lowest bitline in a read was 117
       to 153 mV.
     - serious
     - close_n, a NOR of the detector and done in sae_timer, is a fourth input of every final gate
       and of the dummy row select, two gates after the detector as iso is. done holds it, since rbl
       recovers with the precharge. Every stack device is 2 um so that the access does not slow
       (doc/failures/final_gate_fourth_input.rst).
     - read_close, at most 450 ps from iso at 90% to the read row's WL under 10% and WLB over 90%,
       at every corner and both ends; 316 ps at worst (ss_cold, -40 C). critical_path prints the
       lowest bitline of each read, 616 mV at worst (ss_cold, -40 C).
   * - 47
     - The amplifier inputs carried only 46 to 53% of the bitline split when iso closed, behind 0.4
       um isolation pMOS.
     - serious
     - Isolation pMOS of 2.6 um with a 24 um iso driver, an input pair of 2 um, and the share taken
       where iso starts to close (doc/failures/input_share_at_half.rst). rbl carries the wider
       junction.
     - input_share, at least 0.8 at every corner and both ends on critical_path (0.829 at worst,
       fs_hot 85 C), and sense_input_share, mean minus 3 sigma of the column read over 100 samples a
       corner (0.818 at fs_hot); tests/test_read_cycle.py and test_sense.py.
   * - 48
     - sae carried 101 um of gate, 48 um of tails and 53 um of dout_latch gates, 0.67 pJ on its rise.
     - serious
     - 1.5 um tails, no latch gate on sae, and a 16 um sae driver in four fingers.
     - sae_edge, at most 100 ps at ss_cold at both ends (80 ps at 85 C); power's energy by block.
   * - 49
     - dout_latch took 1.0 pJ a read, in its input inverters, its sae-gated NANDs and 20 fF of Q load.
     - serious
     - A NAND set-reset latch set and reset by so and sob themselves, with a narrow input pMOS and
       a wide nMOS stack, and a smaller output driver. It takes 0.40 pJ a read in the power bench at
       tt.
     - critical_path judges Q held through every write and through the read of row 1, which leaves
       Q unchanged (q_held_cycles), at every corner and both ends.
   * - 50
     - The amplifier's high side dips to 0.62 to 0.67 V while it regenerates, about half of VDDA, so a
       latch on so and sob could answer the dip.
     - serious
     - The latch NANDs switch well under the dip, since each input pMOS is a quarter of the nMOS
       stack.
     - critical_path prints the high side's lowest level in each read (685 mV at worst, sf_cold
       85 C) and judges Q held through the read that leaves it unchanged.
   * - 51
     - The dummy row carried 28 cells and cost as much as a live row, and the replica needs its
       wordline edge to follow a live one.
     - minor
     - dwl keeps its load, now 18 ring cells and 16 replica cells on the extracted 26 fF, heavier
       than a live row's, so the replica errs late. The README gives the dummy row's cost.
     - sense_margin and sense_split_ceiling at every corner over 100 samples, which hold only while the
       replica tracks the live wordline; power prints the dummy row driver's energy, 0.30 pJ a read.
   * - 52
     - access_ctrl took 0.65 pJ in a write, more than the whole wordline.
     - minor
     - A meter on each of its stages put 0.24 pJ in wlen, 0.15 pJ in wen and 0.12 pJ in pre_n, each
       needed in a write. wlen's load lost the 2.4 um pMOS of the final gates (now 1.2 um) and its
       driver is 10 um and 4 um. It takes 0.62 pJ a write.
     - average_power_budget at tt, which stands in signoff/pending at 152.9 uW, and power's energy
       by block (doc/failures/power_budget.rst).
   * - 53
     - The failure note on the bitline dip after a late write gave a cause that the waveforms refute.
     - minor
     - The note is corrected from runs of the skew bench with the control nets saved: the late wr
       holds back the dummy row select, so sae comes late and the high bitline droops for longer.
     - skew_late_wr_bitline stands in signoff/pending with that reason and its best figure.
   * - 54
     - An output latch set straight from so and sob takes the written word, since iso opened when a
       write's act fell while the written bitline was still near 0 V.
     - fatal
     - In a write, iso is held by wr and a copy of pre_n whose fall is delayed by about the time
       precharge takes to restore a written bitline, so so and sob never see it low and the
       isolation's kick lands with precharge on (doc/failures/write_isolation_into_read.rst).
     - write_inputs_high, the lowest so or sob over every write at least 900 mV at every corner and
       both ends (1044 mV at worst, sf_cold 85 C), and the Q held checks of row 49.
   * - 55
     - The wordline cannot close within 150 ps of iso on the wlen path.
     - serious
     - As row 46.
     - As row 46.
   * - 56
     - The address replica's two act buffers are not spare: they cost 270 ps at ss_cold, -40 C,
       where skew_address_margin was 263 ps.
     - serious
     - They stay.
     - skew_address_margin at the five corners, 108 ps at worst (ff_hot).
   * - 57
     - An 80% input share and the 20-sigma split ceiling fight, since a wider isolation device raises
       the input split up to 1.6 times.
     - serious
     - The isolation width and the replica's timing were set together. Sixteen replica cells and an
       8 um detector hold the wordline to sae at 0.18 ns (tt) and 0.30 ns (ss_cold) against the
       heavier dummy row and iso's earlier close. The 2 um input pair and the wider isolation, whose
       gates kick so and sob as iso closes, raise the offset sigma from about 6.6 to 9.3 to 9.6 mV,
       so the larger input split stays at 10.9 (sf_cold) to 15.1 (fs_hot) offset sigmas.
     - sense_margin (locked, 0.0921 at sf_cold) and sense_split_ceiling (0.0663 at fs_hot) at every
       corner over 100 samples, and sense_input_share.
   * - 58
     - WL crossed 50% up to 48 ps after WLB, and rose in 170 ps, at sf_cold. wl_skew's ideal sel_n
       ramp hid it.
     - minor
     - wl_driver's input inverter alone loads sel_n.
     - wl_skew, through the core into the extracted array, at five corners.
