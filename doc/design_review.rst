Design review findings
======================

This table records each finding on the plan, the fix and what covers it. The findings R1 to R10 come from the review of the first plan. S1 to S3 are the cases of the second review of the plan, each run here as the shortest simulation that shows it. F1 to F5 come from the review of the changed plan, which took the fix of S1 into the design. R11 to R16 come from the review of the plan after the first landing, and R17 from the review after the six cells. R18 to R21 come from the diode study and from one fresh reviewer's reading of the plan that it changed. R22 to R30 come from building playback and from one fresh reviewer's reading of its changed plan. R31 to R33 come from the review after playback, which timed the build, tried the command line as a new user would and ran the kit pad against the kit's Liberty. R34 to R37 come from building the surrogate, R38 to R54 from one fresh reviewer's reading of its changed plan, and R55 from timing its build in .ci/run. R56 to R60 come from building the model command. R61 to R70 come from the review after the surrogate, which timed the build and its transients, R71 to R73 from setting the windows and timing the build, and R74 to R84 from one fresh reviewer's reading of the changed plan. R85 to R89 come from building the comparison with the kit's tables, and R90 to R93 from one fresh reviewer's reading of that change. R94 to R102 come from one fresh reviewer's reading of the timed paths. R103 to R107 come from building and timing the project again after the kit and path benches, and R108 to R117 from one fresh reviewer's reading of the plan for the next release. R118 to R122 were found while the differential pairs and their benches were built, and R123 to R127 when the component was first signed off whole. R128 to R130 come from building TriOut4mA, TriOut30mA, InOut4mA and InOut16mA. R131 to R133 come from merging the five other cells, the component and the pairs into one build.

A finding is covered when its test or run exists and passes. An open finding names the part whose build covers it and stands on ``signoff/pending`` until then.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - ngspice starts two OpenMP threads per run whatever OMP_NUM_THREADS says. Two workers on two cores took 51 s each for a capture that takes 0.7 s alone.
     - high
     - Every worker sends ``set num_threads=1`` before it loads a circuit.
     - Covered by test_ngspice, which reads num_threads back after loading, and by ``inbisfit study cost`` at commit 39c4933, where each of two workers on two cores took 1.040 and 1.028 times the seconds per capture of one worker alone (the simulation cost manual).
   * - R2
     - The clamp extraction from the pulldown curve gives a ground clamp of the wrong sign for every output-only pad, so a 2% gate against the disabled twin fails every landing.
     - high
     - Superseded by S1. The clamps now come from the state whose driver is saturated at the rail. The comparison with the disabled twin stays a reported study figure, and the gate is the total current of each state.
     - Covered by test_extract and the model_out16ma rows out16ma_total_current and out16ma_off_transistor. The study figure of Out16mA is 1.76% at typ, 0.98% at min and 4.59% at max (.ci/run at 5158f8d).
   * - R3
     - The planted wrong-sign clamp changes only the pulldown table, and no passing item turns failing.
     - high
     - The model bench sums the written tables and compares them with a direct sweep without the extraction code. With the S1 extraction a wrong sign in the shared subtraction moves the low state by twice the ground clamp, about 8.7 mA at -1.2 V for Out16mA at typ.
     - Covered by the [[fault]] entry clamp_sign, whose patch tests/faults/clamp_sign.patch adds the clamps in the shared subtraction. It turns out16ma_total_current from passing to failing at every corner, with 82.7% at typ, 119.7% at min and 63.9% at max (.ci/run at 5158f8d). The ground clamp of the sample Out16mA model is -4.33 mA at -1.2 V at typ, so the low state moves by 8.65 mA there.
   * - R4
     - A fixed Vcc / 2 threshold has no crossing into 40 ohm to ground, and falls on a plateau of the open line.
     - high
     - Terminated lines and thresholds at the midpoint of the first step, moved off plateaus.
     - Covered by test_playback (test_line_terminated_to_ground_is_timed_under_vcc_half and test_open_line_plateau_near_vcc_half_is_cleared, on runs of both cases in tests/cases, and the threshold tests) and by the playback rows at typ, min and max (.ci/run at 5158f8d). Out16mA into 40 ohm to ground settles at 0.626 V, and Out30mA at 3.6 V and -40 C rests at 1.752 V at tt, where Vcc / 2 lies within the margin of that plateau.
   * - R5
     - The tri-state low-state table extended from Vcc draws 17.2 mA where the pad draws 111.5 mA at Vcc + 1.2 V.
     - high
     - Both enabled states swept over -1.2 V to Vcc + 1.2 V and subtracted point by point before the extension. Output-only pads now use the same range and the same subtraction.
     - Covered by test_extract (test_disabled_pad_low_state_past_vcc), where the TriOut16mA low-state model gives the swept 27.718 mA at Vcc + 1.2 V at typ, and by the locked row triout16ma_total_current, 0.73% at worst (.ci/run at 5158f8d). The checker's double_count rule reports a driver table that follows or mirrors the clamp past the opposite rail.
   * - R6
     - Relative figures of an end level near 0 V, and crossings in the settling tail, are ill-conditioned.
     - high
     - Crossings between 10% and 90% only, levels in % of the swing.
     - Covered by the held-out rows CELL_heldout_time and CELL_heldout_level of the five output cells at the nine held-out corners, worst 0.43 and 0.41 of their bounds (.ci/run at a3ef062), and by test_heldout (test_crossing_takes_the_worst_waveform_in_both_orders, test_level_takes_the_worst_waveform_in_both_orders) and test_waveform for the figure definitions with a tail case.
   * - R7
     - A cache keyed on paths reuses stale runs, and a warm cache lets CI write models without running ngspice.
     - medium
     - The key hashes every included file's bytes, the complete alter state, the .spiceinit and the OSDI files. CI and the benches use an empty cache.
     - Covered by test_runner, where one changed byte, one source value and the temperature each miss, and a garbled entry is rerun.
   * - R8
     - The kit's 0.7 us transit time can't be simulated, and the copy also changes the pad's ESD diodes.
     - medium
     - The copy is used in characterisation and reference alike, and its effect is to be bounded by a transit time sweep.
     - Covered by ``inbisfit study diode`` at commit 6847eda, whose figures the accuracy manual gives, and by test_diode and test_waveform. Where the runs complete, no gated figure changes by more than 0.0014 of its bound. The edges whose runs do not complete stay unbounded, as R19 and R20 describe.
   * - R9
     - A request at 3.3 V with 10% tolerance silently reaches 3.0 and 3.6 V, and a min/max order rule rejects every clamp table.
     - medium
     - A condition outside the domain is refused. The order rule covers drive currents and timing only.
     - Covered for the refusal of a condition by test_cli, for the refusal and the clip option of the model command by test_request (each limit of the domain for typ, min and max, just inside and just past it, test_clip_moves_only_the_columns_outside and the command's exit status) and test_surrogate_runs (test_clipped_model_names_the_request_and_passes_both_readers), and for the order rule by test_ibis_check (test_clamps_are_not_ordered, with these clamp values, and the drive, ramp and waveform order in both senses).
   * - R10
     - The budget left out playback, the kit's Liberty points and the fault reruns.
     - medium
     - Budget recounted from single-thread measurements.
     - Partly covered. .ci/run prints its elapsed time, and ``inbisfit study cost`` gives the cost of the build's runs on two cores in the performance manual. The benchmark's missed goal for the alter loop stands on the pending list as inbisfit:study:alter_loop. The kit's Liberty points are not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - Held. Out16mA at typ driven high draws -20.83 mA at -1.2 V in a direct sweep. The plan's model gives its pullup extended from 0 V, about -16.4 mA, because the ground clamp from the pulldown curve is zeroed and the pullup sweep starts at 0 V. The off NMOS and the ESD diode, -4.4 mA, are lost, about 20% of the current.
     - high
     - Both driven states are swept from -1.2 V to Vcc + 1.2 V. The ground clamp is taken from the high state and the power clamp from the low state by the line method, and both are subtracted from both states. The model row judges each state over the whole sweep.
     - test_extract (test_high_state_below_ground_is_kept, test_each_state_adds_up_to_its_sweep), the project row out16ma_off_transistor and the locked row out16ma_total_current. The worst error of the off-transistor regions is 0.29% at typ (.ci/run at 5158f8d).
   * - S2
     - Held for the plan. InOut30mA's rows hold no input thresholds, so its model could pass with none and a reader would assume 0.8 V and 2.0 V. A DC sweep of InOut30mA with c2p_en low at typ, up and down in 5 mV steps, shows p2c at 10% of vdd at 0.586 V and at 90% at 0.590 V of the pad, with no hysteresis, because the receiver is an inverter on the 1.2 V core supply. Both assumed values would be wrong.
     - medium
     - Vinl and Vinh of the I/O pad with c2p_en low are to be measured, fitted and compared at the held-out conditions. The checker already makes their absence from an Input or I/O model an error.
     - The checker's input rule is covered by test_ibis_check. The InOut30mA model carries Vinl and Vinh of each column, measured as F4 gives them (test_thresholds). The surrogate fits them, and the project row inout30ma_heldout_input_threshold judges them at the nine held-out corners on heldout_inout30ma, worst 0.09% (.ci/run at a3ef062).
   * - S3
     - Held for the plan. Out16mA's typ pulldown extended from -1.2 V to -3.6 V by the raw sweep's end slope (17.8 mA/V) reaches about -64 mA, so 2% of that peak lets a drive current at Vcc be 8% wrong.
     - medium
     - The model row takes each driven state's point against the peak of its own region (below 0 V, 0 to Vcc, above Vcc) and judges only simulated points. The held-out row is to judge points from 0 to Vcc against the peak there, sweep points against the sweep's peak, and only extension points against the whole table.
     - test_compare for the model row. The held-out rows CELL_heldout_current follow the held-out rule, with the clamps, which carry only leakage between the rails, taken against their sweep's peak at every sweep point. Covered by test_heldout (test_peak_scale_takes_each_region_against_its_own_peak, test_table_error_just_past_each_region_limit) and the held-out rows, worst 1.59% (.ci/run at a3ef062).

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - A regional peak near zero (a clamp between the rails, or a clamp-only state) makes any error a huge percentage, and a peak of exactly zero gives NaN, which passes a bound.
     - high
     - Regional peaks for driven states only. A clamp-only state is taken against its sweep's peak. A current that isn't finite or a region with no current fails the bench.
     - test_compare (test_garbled_currents_fail, test_drive_error_just_past_two_percent_is_not_hidden_by_the_clamp_peak).
   * - F2
     - The total-current rows can't see how the current is split between driver and clamp tables, and the off-transistor row is a subset of the total-current row.
     - medium
     - The off-transistor row now takes each region's own peak. The split is seen by the clamp study figure at every column and is gated by playback, where a clamp current wrongly scaled by Ku shows in the edge.
     - Covered by the playback rows CELL_playback_time at typ, min and max (.ci/run at 5158f8d).
   * - F3
     - If the line difference were computed by the shared subtraction, the planted wrong sign could flip the clamp, zero it by the sign rule and cancel itself.
     - medium
     - The line difference is computed in line_clamp, apart from the shared subtraction that the fault patches.
     - Covered by the fault entry clamp_sign of R3. line_clamp computes its own difference, and the patched subtraction leaves the clamps as they were.
   * - F4
     - Vinl and Vinh taken as the last low and first high reading of hysteretic sweeps can be inverted, and IBIS 5.0 gives [Model] one value for each. The I/O pad has no hysteresis (S2), so its two switch points coincide.
     - medium
     - Vinl is to be the pad voltage at which p2c leaves its low level and Vinh the one at which it reaches its high level, with the levels set at 10% and 90% of vdd, so that Vinl lies below Vinh without hysteresis too. The typ value goes into [Model], and min and max into [Model Spec]. The checker already requires Vinl below Vinh.
     - Covered by test_thresholds. The DC sweeps of the In and InOut30mA pads at typ give Vinl 0.58804 V and Vinh 0.58969 V, and a ramp of 2 mV/us up and down gives 0.58787 V and 0.58960 V. Both models carry [Model Spec], and the checker's input rule checks each of its columns.
   * - F5
     - The wider sweep was not recorded, and the zero rule read inverted.
     - low
     - Recorded here and in the method manual, with the zero rule in the project's sign convention.
     - doc/method.rst, section Extraction.

Review after the first landing
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R11
     - The rppd bulk node sub! is local to each subcircuit instance, so it floats in the secondary protection of the input level shifter. Out4mA at ss, 3.0 V, 125 C driving the In pad through a 50 ohm, 2 ns line gets a singular operating point, both steppings fail, and the transient operating point leaves the driver at 0.118 V and the far end at 0 V.
     - high
     - Every deck declares ``.global sub!`` ahead of the netlist and ties sub! to ground. A transient operating point voids the run, and the error names the cell and the condition.
     - Covered by test_substrate. Every deck of every cell, with and without a sign-off header, carries both lines. At R11's condition the line reaches its operating point with both ends at iovdd. The same deck without the global, and an In pad sweep without it, are refused by the runner.
   * - R12
     - The plan had no timed path, so the specification's bound over whole paths had no row, and a driver model that is wrong only into a receiver passed.
     - high
     - The path bench times each driver through a 50 ohm, 2 ns line into the In pad, models against transistors, at typ, min and max. The locked rows are CELL_path_time.
     - Covered by the path benches path_CELL and test_path. The five path rows left the pending list. In .ci/run at ebfcd6f every edge lies within 0.711% of the transistor path's delay (InOut30mA at min falling), as the accuracy manual's section Timed paths gives.
   * - R13
     - The locked pending list allowed only sg13g2_io rows, so unbuilt cells, faults, studies and stretch rows were listed as 'tool:' rows, although signoff was not wrong.
     - medium
     - Such items are keyed inbisfit:KIND:NAME, which signoff leaves to the project. A 'tool:' reason stands only where signoff itself is wrong, and .ci/run prints those rows apart.
     - Covered by test_pending, which takes inbisfit rows and refuses a specification item with no row, a binding row whose bench exists, an inbisfit row without a kind or name or with a 'tool:' reason, and a garbled line.
   * - R14
     - With a kit pad on its far end, the T element stops with "timestep too small" in 6 of 18 path runs and in the In pad's playback deck.
     - high
     - Every lossless line that ends in a kit pad is LTRA with r = g = 0.
     - Covered for playback, whose lines are all LTRA and whose input pad runs complete at every corner (R22). With the playback stimulus, a 50 ohm source into the line, the T element completed the input pad's six runs too. Covered for the path benches, whose line is LTRA in both paths (test_path, test_decks_hold_a_lossless_ltra_line_and_no_multiplier) and whose 30 transistor runs complete their windows in every sign-off, where a run that ends early fails the bench (test_run_that_ends_before_its_window_fails). The test deck of R11 uses LTRA too.
   * - R15
     - The In pad has no hysteresis, and on a reflecting line a far-end plateau close to the threshold makes the path delay ill-conditioned. Out4mA at max rising has its first plateau 8.3 mV above the threshold, so a model 8.3 mV low crosses a round trip later.
     - high
     - Where a plateau of the transistor path lies within 5% of the step of the threshold, the path is timed at the midpoint of the edge that crosses it, and the margin and the model's plateau error are reported.
     - Covered by test_path, whose synthetic staircase of Out4mA's first step at max has its plateau 1.2% of the step past the threshold and a model plateau 8.3 mV short (test_model_plateau_just_short_of_the_threshold_is_timed_at_the_edge), and which tries plateaus 4.99% and 5.01% of the step past and short of the threshold on both edges. The path bench moves Out4mA at max rising to the midpoint of its first edge.
   * - R16
     - A test of R11 that forbids every stepping message fails at ss, 125 C, where Out4mA alone needs dynamic gmin stepping, which then completes.
     - low
     - The test asserts no transient operating point, no failed stepping and both line ends at iovdd.
     - Covered by test_substrate (test_driver_and_receiver_reach_the_operating_point_at_r11, test_completed_gmin_stepping_passes).

Review after the six cells
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The cache key hashed the deck text with the absolute paths of the output folder's netlist copy and of the run folder's diode copy in it. A build of a cell into a second output folder with the same cache simulated every run again. A cache path that is a file stopped the build with a traceback.
     - medium
     - Each file name that a deck or an included file gives is replaced in the key by the digest of the file it names. A cache path that is not a writable folder stops the build before any run with a message that names it and exit status 1.
     - Covered by test_cli (test_second_output_folder_simulates_nothing, where the In pad's second build simulates none of its 12 runs and writes the same file, and test_cache_that_is_no_folder_exits_one) and test_runner (the same digest in another folder, a changed byte of each kind of named file, a changed source value and temperature, which still miss, and a cache path that is a file or lies below one).

Diode study
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R18
     - The pad driving a 50 ohm LTRA line of 1 ns left open at the far end (r = g = 0, l = 50 nH, c = 20 pF, len = 1, ``tran 10p 20.5n``, a 100 ps edge on c2p) stops with "timestep too small" at the iovdd source with tt = 0, on Out16mA at typ falling (14.35 ns) and Out30mA at min falling (17.6 ns). LTRA with lininterp finishes these and stops Out16mA at max falling. The reviewer's bench with other settings finished all 12 cases with LTRA, so the stop depends on the step settings.
     - medium
     - The open line with the pad at its near end is a T element, which finishes all 12 cases at tt = 0 and agrees with LTRA within 0.9 mV where both finish. Lines with a kit pad at the far end stay LTRA, as R14 requires.
     - Covered by test_diode (test_study_figures_agree_with_a_fresh_process runs Out16mA at typ falling into the open line to the end of its window) and by the diode study, whose 12 open-line runs at tt = 0 all complete.
   * - R19
     - The plan held that transit times up to 10 ns complete and that no run with the kit's value passes 40% of a rising edge. With 10 ns, 14 of the 36 study cases stop or crawl (all 12 at min and Out30mA rising at typ into 50 ohm to iovss and into the open line), with 1 ns one case stops, and with the kit's value rising edges into 50 ohm to iovdd reach 99 to 100% of their swing before they stop.
     - medium
     - Every run of the study is limited to 20,000 time points, and each run that does not complete is reported with where it ended. The study exits with status 1 while a run at 0 to 10 ns does not complete, and signoff/pending lists those cases as a known limit of the reference.
     - Covered by test_diode (ended, unmeasured and the fresh-process check of a stop) and test_cli (the exit status). The cases stand on the pending list as inbisfit:study:diode_unbounded.
   * - R20
     - The rail figure takes the pad voltage below 0 V or above iovdd on the open line as the time when the ESD diodes conduct. The pad goes at most 193 mV past a rail, where the ESD diode built from darea and dperim carries under 30 fA, and the diode to iovdd uses dparea and dpperim, which the copy does not change. No case of the study makes an ESD diode conduct.
     - medium
     - The accuracy manual says that the rail figure bounds no conducting diode. A load that drives the pad far enough past iovss is not in the study.
     - Open. It stands on the pending list as inbisfit:study:diode_rail.
   * - R21
     - ngspice-45 keeps the first definition of a model without a word. A diode copy that lands behind the corner libraries would leave the kit's value in force, and the study would compare a run with itself.
     - medium
     - After loading each circuit the study reads back the transit time of darea and dperim with showmod and fails on any value other than the one planned.
     - Covered by test_diode (test_transit_times_are_read_from_showmod, the garbled cases, and the read-back in the fresh-process check).

Playback
--------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R22
     - The 90 driver runs of playback (five cells, three columns, three loads, two edges) with the kit pad at the near end, each run once per setting while building playback: LTRA with the print step of 10 ps as the maximum step stops 5 with "timestep too small" at the iovdd source (four falling edges into the open line mid-run, and Out4mA at min rising into it at its last step), with 20 ps 10 of Out4mA's runs stop at their last step, and with 25 ps Out30mA at min falling into the open line stops at 14.2 ns. The T element with its defaults stops 4, all Out4mA at typ at their last step. With a maximum step of 20 ps it stops Out16mA at max falling into the open line at 16.65 ns, where the step shrinks in a cascade on a settled pad, because the T element sets a breakpoint one delay later wherever a port's slope changes by more than its size plus abs, 1 V/s by default. With LTRA the behavioural deck's operating point is singular at the pad when the far end is open.
     - high
     - LTRA, as the plan requires, with a maximum step of 15 ps, with which all 90 driver runs and the input pad's 6 complete. 12 ps completes them too. The open end leaks 1 Gohm to ground. A stopped run fails the bench, and a transistor run that ends before its window fails it too. A run that crawls without stopping is ended by the bench's time-out of 15 minutes in signoff, which fails the bench. The script of the runs was not committed.
     - Covered by the playback benches, whose 192 runs at typ, min and max complete (.ci/run at 5158f8d), and by test_playback (test_ltra_line_times_the_far_end_as_the_t_element, where the far ends cross within 0.5 ps, and test_transistor_run_that_ends_before_its_window_fails).
   * - R23
     - The plan's threshold moved where it lay within 5% of the swing of a plateau. Out4mA at min climbs the open line in about 18 steps of 0.11 to 0.23 V against a swing of 3.0 V, so every rise lies within 150 mV of a plateau and no threshold exists.
     - high
     - The margin is 5% of the node's first step.
     - Covered by test_playback (test_threshold_moves_off_a_plateau_within_the_margin, 1 mV either side of the margin) and by the playback bench of Out4mA at min.
   * - R24
     - The reviewer found that the crossing bound, 5% of the delay from the stimulus, includes the line's 1 ns, which no model error changes, so that against the driver's own delay the allowance is about three times wider.
     - medium
     - The gate stays as the locked row defines it. The bench reports line_free_crossing_error_ratio, the same difference over 5% of the delay less the line's delay. It reaches 1.10 for Out30mA and 1.02 for InOut30mA at max, falling into the 65 ohm line, and 2.09 for the input pad, whose own delay of a few ps meets the 2 ps floor.
     - Reported by the playback benches (.ci/run at 5158f8d). No bound is set on it.
   * - R25
     - The reviewer found that the gate times Out4mA on the open line at the midpoint of its first step, 0.12 to 0.31 V at the far end, while a receiver switches several round trips later, where the model's voltage error reaches 35% of that step.
     - medium
     - The bench reports swing_crossing_error_ratio, the crossing at the midpoint of the far end's whole swing. For Out4mA on the open line it is at most 0.067 of the bound. The path benches will gate the receiver's threshold.
     - Reported by the playback benches (.ci/run at 5158f8d). Open for the path benches.
   * - R26
     - The reviewer found that with the first step's midpoint the plateau rule seldom moves a threshold, because the next plateau lies half a step away. In the benches no threshold moves.
     - low
     - The rule stays as a guard, as the plan gives it. The two plateau cases of R4 test it.
     - Covered by test_playback (the R4 cases and the threshold tests).
   * - R27
     - The reviewer found that doubling the output NMOS length is a coarse fault, which shows that the gate works but not how finely it resolves.
     - low
     - The fault is the one that the specification names. No finer fault was planted.
     - The entries nmos_length_doubled_total_current and nmos_length_doubled_playback (86.1% and 3.38 at worst, .ci/run at 5158f8d). A finer fault was not run.
   * - R28
     - The reviewer found that a determinant limit of 1e-9 seldom stops a badly conditioned solve, and that Ku and Kd are not clipped, so a spike would go unseen.
     - low
     - The report gives the range of Ku and Kd of each edge. In the benches they lie between -0.047 and 1.016.
     - Reported in build/playback/ (.ci/run at 5158f8d). test_playback checks the solve by hand and the fixtures that load the pad alike.
   * - R29
     - The reviewer found that the voltage figure mixes a time shift on steep edges with level errors, and that a small first step inflates it (Out4mA's 35.2% at max is 106 mV).
     - low
     - The report gives each case's voltage error in mV too, and the accuracy manual the histograms.
     - Reported in build/playback/ (.ci/run at 5158f8d).
   * - R30
     - Two time grids that hold one instant in two roundings gave two points under 1e-24 s apart, across which numpy.gradient turned rounding into C_comp current, and Ku and Kd came out 0.044 off. The written waveforms are never closer than 5 ps.
     - low
     - The solve merges instants under 1 fs apart.
     - Covered by test_playback (test_switching_on_grids_that_hold_one_instant_in_two_roundings).

Review after playback
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R31
     - The build ran the cells one after another, each as its own pool of 9 to 12 jobs, so 8 workers idled at the end of every cell. Six cells cold took 45.9 s on 8 workers, and the training set multiplies the jobs.
     - medium
     - One pool for every job of every cell and condition of a build, the longest jobs first. The fits of the cells and process corners run in a second pool of the same size after it.
     - The performance manual's section Training set, with the CPU time of the training set against its wall time (.ci/run at a3ef062). test_surrogate_runs (test_build_fits_and_saves_a_surrogate) checks the count of jobs done and left.
   * - R32
     - ``inbisfit build --out F`` with F a file ended in a traceback, and ``--jobs -3`` ran silently with one worker and ``--jobs 0`` with every core.
     - low
     - An output folder that is a file, lies below a file, or can't be created or written stops ``inbisfit build`` and ``inbisfit study`` before any run, with one line that names the path and exit status 1. The argument parser refuses a worker count below one, or one that is no whole number, with exit status 2. The pool refuses such a count too.
     - Covered by test_cli (test_output_that_is_no_folder_exits_one_before_any_run for a file, a folder below a file and /proc, test_study_into_a_file_exits_one_before_any_run, test_worker_count_below_one_or_garbled_exits_two for -1, 0, 1.5 and a word in the build and the diode study, and test_one_worker_is_taken) and test_runner (test_folder_without_write_access_fails and test_pool_below_one_worker_fails).
   * - R33
     - The kit's Liberty at typ against direct runs of the kit pad from c2p to the pad into 1, 7 and 15 pF at input slews of 0.02 and 0.33 ns. Out16mA and Out30mA are 5 to 17% faster than the kit's tables, and Out4mA into 15 pF, beyond its table's 10 pF, is 37% slower on the rising edge. A transient at a 2 ps step with no maximum step stopped with "timestep too small" at viovdd#branch on the falling c2p breakpoint at 20 ns, and a 10 ps maximum step completed every case.
     - medium
     - The kit bench reads the kit's tables as they are, within their grids, reports the worst point beside the median, and sets a maximum step of 10 ps on every run into a capacitive load.
     - Covered by the kit benches at typ, min and max and by test_agreement (test_written_model_against_a_second_simulation), which holds the model of Out16mA to the kit pad at the largest load of its table. The accuracy manual's section Kit tables gives the worst points.

Review of the surrogate
-----------------------

R34 to R37 were found while the surrogate was built, and R55 when its build was timed in .ci/run. The first three come from leave-one-out on the first training sets, 9 conditions a process corner with the four corners, the centre, the build's column and a hypercube, run with the build's own code for this review. R37 comes from the held-out conditions, which the accuracy manual says in its section Held-out conditions.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R34
     - The crossing times of fixed fractions of the swing hold nothing of a dip against the edge before it. Out4mA's rising edge into 50 ohm to iovss at ss, 3.0 V, -40 C dips 5.24% of its swing first, so that representation alone was 5.24% of the swing off, past the 5% bound of the level row, before any fit.
     - high
     - The voltage travel in three parts that meet at the extremes against and along the edge, with shares of the travel in place of fractions of the swing. At the held-out corners a waveform comes back from its vector within 0.29% of its swing (.ci/run at a3ef062).
     - test_surrogate (test_dip_and_overshoot_round_trip, test_deep_dip_round_trips) and the held-out level rows. A synthetic overshoot of 30% of the swing comes back 0.58% off, listed as inbisfit:table:deep_overshoot.
   * - R35
     - On a grid of V / Vcc the knee of a clamp, which lies at a fixed voltage past its rail, falls on another grid point at each supply. Leave-one-out put Out16mA's ground clamp at ss 5.9% of its sweep's peak off with the Gaussian process and 7.7% with the quadratic, and its power clamp 6.3% and 5.9%.
     - high
     - A grid in volts from -3.6 V to 7.2 V in 5 mV steps for all four I-V tables, on the scale asinh(I / 1 mA), which leave-one-out favoured over a linear scale for the drive tables too. The same clamps then gave 0.53% and 0.98%.
     - test_surrogate (test_iv_vector_interpolates_between_points, test_iv_vector_continues_along_the_end_segments) and the held-out current rows.
   * - R36
     - With the times in ns, the settling tail of up to tens of nanoseconds set the principal components, and the edge, which moves by 0.56 ns over the domain, was left to the small ones. Leave-one-out of Out4mA's falling edge into 50 ohm to iovss at ff was 6.58 times the bound with the Gaussian process and 0.65 with the quadratic.
     - high
     - Times from the stimulus in units of the waveform's 50% delay, and the natural logarithm of that delay as a quantity of its own. The same edge gave 0.56 and 0.52.
     - test_surrogate (test_monotone_edge_round_trips_its_crossings) and the held-out time and level rows.
   * - R37
     - A Latin hypercube puts no point on an edge of the domain, and leave-one-out, which leaves out no corner, judged no point there. At the held-out corner ss_3v00_m2c on the 3.0 V edge, Out16mA's falling edge into 50 ohm to iovdd was 8.2% of its swing off, with its 50% delay predicted 65 ps early (1.651 ns against 1.716 ns), and at tt_3v03_66c Out4mA's power clamp was 2.95% of its sweep's peak off.
     - high
     - The middles of the four edges join the training set, which then starts at 12 conditions. Leave-one-out judges them, since they are no corners.
     - The held-out rows, within their bounds at every corner (.ci/run at a3ef062).
   * - R38
     - The changed plan gave no evidence for its departures from the requirements, and did not say which came from the held-out conditions.
     - high
     - The method manual's section Surrogate and R34 to R37 give each departure with its case, and the accuracy manual says which came from the held-out conditions.
     - Those manuals.
   * - R39
     - A dip or overshoot that grows from nothing moves the boundary of its part, so the vector jumps between two conditions where one has a tiny overshoot and the other none.
     - medium
     - The extremes are taken through a dead band of 0.1% of the swing, so that an overshoot within it moves no boundary. One that grows through the band still moves the end of the edge part, which changes only points within about 0.1% of the end level.
     - test_surrogate (test_overshoot_within_the_dead_band_moves_no_part).
   * - R40
     - The travel adds up ripple. A ripple of 10 uV a time step over a settled tail of 2000 steps adds 20 mV and moves the shares.
     - high
     - The same dead band. Ripple smaller than it adds no travel.
     - test_surrogate (test_ripple_adds_no_travel).
   * - R41
     - Components fitted one by one can put two close shares out of order in time at an unseen condition, which gives a table whose time does not rise.
     - high
     - A predicted point earlier than the one before it takes that one's time plus 0.1 fs, and a point at or past the window is dropped. A share outside 0 to 1 is an overshoot or a dip and stays.
     - test_surrogate (test_waveform_from_keeps_time_rising_and_drops_the_tail).
   * - R42
     - The plan said nothing of a fit whose leave-one-out still exceeds its bound at 18 conditions, or of a cell that misses at the held-out conditions.
     - high
     - The build keeps the fit of 18 conditions and prints its leave-one-out figure. The held-out rows are the gate, and a miss fails CI. No cell misses. The model command of the next step refuses a cell whose held-out rows miss.
     - The build's log and the held-out rows.
   * - R43
     - Leave-one-out uses the whole fit's components, scaling and kernel parameters, so it may be optimistic.
     - high
     - Kept for its closed form, as the rule for the size of a training set only. The held-out rows are the gate. The accuracy manual gives the leave-one-out figure of each cell and process corner beside its held-out figure. At tt and ss leave-one-out is mostly the more pessimistic, because it leaves out the middles of the edges, and at ff it is the lesser for every cell, 0.34 to 0.46 of the bound against 0.36 to 0.80.
     - The accuracy manual's section Held-out conditions.
   * - R44
     - The CPU time of the training set and of the fits on two cores had no estimate, and growth could add rounds.
     - high
     - The build prints the CPU time of the ngspice workers, of the three columns and of the fits, and CI prints it in its log. Growth stops at 18 conditions a process corner, a count.
     - The performance manual's section Training set (.ci/run at a3ef062).
   * - R45
     - The chosen size may differ between machines, and random_state does nothing without optimizer restarts. scipy's hypercube stream may change between releases.
     - medium
     - The optimizer starts once from length scales of 1, C of 1 and white noise of 1e-8. The fits run with one BLAS thread. A test holds the drawn points to the ones that the method manual lists, so a changed stream fails it. The build prints each chosen size.
     - test_surrogate (test_hypercube_draws_the_points_that_the_method_manual_lists).
   * - R46
     - A saved file stood only on the kit and the decks, so a file written by other code loaded. Loading did the principal component analysis again and gave the saved kernel parameters to components by position, which rounding could reorder.
     - medium
     - The file holds a format number, the digests of measure.py, extract.py and surrogate.py beside the kit's files and the decks, and each quantity's mean and components.
     - test_surrogate (test_changed_input_fails_naming_the_file, test_save_then_load_keeps_the_predictions).
   * - R47
     - The bench took vdd from iovdd and never read SIGNOFF_VDD, so a corner with vdd off that line would be judged at another vdd.
     - medium
     - Every bench refuses a corner whose SIGNOFF_VDD lies more than 1 mV from the vdd that its iovdd sets.
     - The model, playback and held-out benches at every locked corner.
   * - R48
     - A quantity that does not vary, such as a share of an edge with neither dip nor overshoot, has a spread of zero.
     - medium
     - A component is kept only above 1e-12 of the values' norm, so such a quantity predicts its mean. A spread of zero divides by 1.
     - test_surrogate (test_quantity_without_spread_predicts_its_mean).
   * - R49
     - The plan gave neither the shares nor what the delay of an edge that crosses 50% twice is.
     - medium
     - The method manual gives the shares of each part, and the delay is the first crossing.
     - The method manual's section Surrogate.
   * - R50
     - A held-out condition 0.5 mV from a training condition would count as unseen.
     - medium
     - A test holds every held-out condition more than a tenth of the half domain, 30 mV or 8.25 C, from every training condition. The nearest is tt_3v30_12c, 0.158 from the typ column.
     - test_surrogate (test_held_out_conditions_keep_a_distance_from_every_training_condition).
   * - R51
     - The grid in volts runs past the table of a lower supply, and it was not said how.
     - low
     - Each table is continued along its end segments, linear in current, before the asinh scale. The extension of the extraction is linear too, so the continuation lies on it.
     - test_surrogate (test_iv_vector_continues_along_the_end_segments).
   * - R52
     - The baselines share the surrogate's representation and so hide its error, and the triangulation of a square grid may split it either way.
     - low
     - The bench also prints the direct column through the representation and back, round_trip_FIGURE. The triangulation works on the scaled coordinates, and its split of a square is that of scipy's Delaunay for a given release.
     - The held-out benches.
   * - R53
     - A growing training set makes the count of jobs left jump, and a build stopped while it writes leaves a truncated file.
     - low
     - The build says which cell and process corner grows and why. The surrogate is written to a partial file and renamed.
     - The build's log.
   * - R54
     - A question: which corner of each library goes with a process corner, in the build and in the bench.
     - low
     - The method manual's section Conditions gives it. The bench takes the corner's libraries from $SIGNOFF_HEADER.
     - No change.
   * - R55
     - The pool's default size was the machine's count of cores, 8, while the run of .ci/run was pinned to 2 cores with taskset from outside. .ci/run does not pin itself. The first build of the training sets in .ci/run at 8f87b14 ran 8 ngspice workers and 8 fits on 2 cores, 3176 CPU s of ngspice in 1695 s.
     - low
     - The default is the count of cores that the process may use, from its affinity mask.
     - test_runner (test_pool_takes_the_cores_this_process_may_use).

Review of the model command
---------------------------

R56 to R60 were found while the model command was built. R57 comes from a probe run for this review, which wrote models of every cell at 49 conditions, each with the default temperature range and with min, typ and max at one temperature, 588 requests in all, from the surrogates of a build with the build's own code.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R56
     - The [Source] of a predicted model wrapped "[Unreleased]" of the kit's change log heading to the start of its second line. The peer reader took it for a keyword and stopped at line 6, so every request was refused. A note with [Model Spec] near the end of a line would do the same to a build's model.
     - high
     - Text wraps at spaces only, and a word that opens with [ stays on the line of the word before it. A note that opens with [ is refused.
     - test_ibis_write (test_no_wrapped_line_opens_with_a_bracket_and_both_readers_pass for [Source] and [Notes], which fail on the earlier writer, and test_note_that_opens_with_a_bracket_is_refused).
   * - R57
     - 17 of the 98 requests of the In pad in the probe were refused by the sign rule. At ss, 3.36 V and 16 C the disabled state carried -1.27 uA at 3.99 V against 0.1% of its peak of 1.17 mA, because the power clamp's knee lies in the linear part of the asinh scale.
     - high
     - A predicted clamp current against the clamp's forward sense is set to 0 where the clamp conducts. The probe then refused none of the 588 requests.
     - test_surrogate (test_clamp_keeps_no_current_against_its_forward_sense, just inside and just past 0 V for both clamps and both signs) and the grid of the model study.
   * - R58
     - The writer refused every Out4mA model at a held-out corner. A fit put the two copies of the turn between the dip and the edge of a waveform out of order by 1e-16 s with 0.36 mV between them, which no choice of rows with 6 significant digits stays within 0.1% of.
     - high
     - A predicted point that does not come 1e-5 of its time after the last point kept is dropped.
     - test_surrogate (test_waveform_from_drops_a_point_within_the_separation, at 0.9 and 1.1 of the separation) and the held-out corners of the model study.
   * - R59
     - A model written at a held-out corner differs from the prediction there by the rows that the writer drops. For the In pad's clamps the writer's 0.1% of the whole table's peak is a sizeable share of the current bound, which is taken on the sweep region's peak.
     - low
     - The study compares a held-out corner in units of the writer's tolerance and the build's columns in shares of the held-out bounds.
     - test_request (test_written_share_just_inside_and_past_the_writer_tolerance) and the model study.
   * - R60
     - The model command misses the speed goal of 100. At 3.2 V and 70 C the Out16mA model took 1.218 s as a command against 27.0 s for the direct simulation of its three columns on one worker, a ratio of 22.2 (``inbisfit study model`` at de70a79). Before the change below, loading the surrogate with scikit-learn took 0.49 s and importing scikit-learn and scipy 1.3 s.
     - medium
     - The weights and predictions of the Gaussian process are computed with numpy, and scikit-learn and scipy are imported only to fit. The checker and the peer reader still read every model before it is written, and the miss is listed.
     - The performance manual's section Model command and the row inbisfit:study:model_speed of signoff/pending.

Review of the simulation cost
-----------------------------

R61 to R65 come from runs made for the review after the surrogate, and R66 to R70 from one fresh reviewer's reading of the plan that it changed. R71 to R73 were found while the windows were set and the build was timed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R61
     - The fits ran inside threadpool_limits(1), but a spawned worker imports numpy before any code of the worker runs, and the fit imports scikit-learn and scipy after the limit is entered. ``inbisfit build --jobs 2`` from a warm cache spent 365 CPU s fitting in 74 s on an 8-core machine.
     - medium
     - The fit pool starts its workers with OPENBLAS_NUM_THREADS, OMP_NUM_THREADS and MKL_NUM_THREADS set to 1, and each fit keeps threadpool_limits(1).
     - test_surrogate (test_fit_worker_runs_one_thread_in_every_library, which reads threadpool_info() in a fit worker after a fit and finds 2 threads in each library without the variables on 2 cores) and the fit figures of the simulation cost manual.
   * - R62
     - Every transient of a cell had one window, set for the open line's staircase, at a 10 ps step. An Out4mA capture of 100 ns took 10,064 time points, although the pad settles into the 50 ohm fixtures within 2.5 ns of the stimulus.
     - high
     - Each kind of transient of each cell has its own window, a count of 10 ps print steps set at ss, 3.0 V, 125 C. A capture ends where the pad has settled, with a margin, and a run that still moves at the end of its window fails.
     - test_windows (test_captures_against_a_fine_long_run for each cell at min and max, and test_capture_window_of_out4ma_at_min), test_measure for the movement rule, and the CPU time by kind of run in the simulation cost manual.
   * - R63
     - The plan budgeted the training set at 14 CPU minutes. As built it took 3824 CPU s on 2 cores, and .ci/run took 47 to 52 of its 60 minutes there.
     - high
     - The capture windows, and a study that shrinks the training set before the core-supply buffers are built.
     - The build's CPU time by kind of run in its log and .ci/run on 2 cores in the simulation cost manual.
   * - R64
     - R55 said that .ci/run pins itself to two cores with taskset. It does not, and the runs that it named were pinned from outside.
     - low
     - R55 says what was run.
     - Reading R55.
   * - R65
     - The edge middles of the training set were added after the locked held-out conditions showed an error on the 3.0 V edge (R37), so those conditions have been looked at.
     - medium
     - Every review draws held-out conditions of its own with a new seed and runs the held-out benches there.
     - The design review's section Review after the surrogate, which drew 15 conditions with seed 20261223 and found none past its bound.
   * - R66
     - A draft of the changed plan took the build to 18 minutes on 2 cores from a fine span of breakpoints and the fit threads alone. The span saves 0 to 6% of a 20 ns capture, so the build would still take about 20 minutes.
     - high
     - The capture windows end at settling, and no plan uses a fine span.
     - The build's time on 2 cores in the simulation cost manual.
   * - R67
     - The draft said that the five other buffers of sg13g2_io fit in CI. Its own rows added up to 62 minutes.
     - high
     - The budget counts a cell at its measured cost, and the core-supply buffers wait for the training-set study.
     - The cost of each cell by kind of run in the simulation cost manual.
   * - R68
     - A fine span set per cell at typ voids the staircase runs and the slow corners. Out4mA's open line at min moves until 48 ns after the stimulus.
     - high
     - Each kind of run of each cell has its own window, set at the condition where its pad moves longest. The open line and the playback loads keep the windows of the staircase.
     - test_windows at min and max, and the movement rule on every capture and every transistor run of playback.
   * - R69
     - A breakpoint costs about 4.5 time points, so a comb over a long span costs more than the plain step.
     - medium
     - A comb only where its span is under a fifth of the window. No plan has one, because the captures are short and the staircases move over most of their window.
     - Reading the plans in inbisfit/kit.py.
   * - R70
     - The changed plan set the thread variables in the fit worker's initializer, which runs after the worker has imported numpy.
     - low
     - The variables are set in the environment of the process that starts the pool, while it starts its workers.
     - The test of R61.
   * - R71
     - With a capture window of 5 ns and the 10 ps step, Out4mA at max into 50 ohm to iovdd lay 0.176% of its 0.30 V swing off a run at a 2 ps maximum step, at the foot of its edge, 0.5 ns after the stimulus. The capture of 100 ns at the 10 ps step had been 0.255% off there.
     - medium
     - Out4mA's captures take a maximum step of 5 ps, which leaves 0.053% and 1,113 time points a capture.
     - test_windows (test_captures_against_a_fine_long_run[out4ma-min] and [out4ma-max]).
   * - R72
     - The planted fault with the doubled NMOS length of Out16mA's output stage makes the pad fall more slowly. With the movement rule as an error of the playback bench, its open line at min still moved 0.342% of its swing over the last 200 ps, the bench at min gave no figure, and the sign-off counted the crossing row as an error that did not turn from pass to fail, although the bench at typ and max gave crossing ratios of 1.98 and 1.85.
     - medium
     - The playback bench gives the movement as its figure movement_pct_of_swing, bounded at 0.1% by the project rows CELL_playback_movement, beside its crossing figures. Captures and the diode study keep the movement rule as an error.
     - test_playback (test_transistor_run_that_still_moves_at_the_end_of_its_window_is_named and test_movement_takes_the_worst_end_of_the_worst_case) and the [[fault]] entry nmos_length_doubled_playback.
   * - R73
     - The plan groups the runs of a cell and process corner into one job, so that a worker parses the kit's libraries once for them. The build made one job for each condition and kind of run, 684 jobs for 228 cell conditions, and the parse was most of the cost of a DC sweep and an AC run. A build with the new capture windows and a job for each condition, run on cores 0 and 1 before the fix below, still took 1425 CPU s for the training sets, 0.71 of the 2020 s of b8e02f7.
     - medium
     - A job holds every condition of one cell and process corner for one kind of run. The training sets then took 633 CPU s.
     - test_runner (test_conditions_of_one_process_share_a_job_and_equal_jobs_of_their_own, which compares the vectors bit for bit) and the simulation cost manual's section Training set.

R74 to R84 come from one fresh reviewer, who read the requirements of the simulation cost work and the plan as built, with its code, and ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R74
     - The plan makes a run that still moves at the end of its window an error. The playback bench gives its crossing and voltage figures from such a run and the movement as a figure of its own (R72).
     - medium
     - The row CELL_playback_movement fails such a run at the same 0.1%, and the bench names the load, edge and end on its error output. The report's last column gives the movement of each case. The departure stands, for the reason of R72.
     - test_playback (R72).
   * - R75
     - The benches print their figures to four decimals, so a figure past its bound by less than 0.0001 passes its row. A movement share of 1.0004e-3 prints as 0.1000.
     - low
     - The playback bench prints six significant digits. The held-out and model benches still print four decimals, because the held-out summary that CI checks holds the figures of the run at 04bb834 as those benches print them.
     - Open for the held-out and model benches.
   * - R76
     - A grouped deck took its supplies from the first condition of its job, so a run's cache key depended on the other conditions of the job. After a full build, ``inbisfit build CELL --no-surrogate`` would simulate its columns again.
     - medium
     - Every deck is written at the typ supplies, and each run alters every source to its own value.
     - test_measure (test_deck_of_a_run_does_not_depend_on_the_other_conditions_of_its_job).
   * - R77
     - The test of R73 compared two of its three conditions with vectors that the shared cache served, and covered DC sweeps and C_comp only.
     - medium
     - Each condition alone runs with a cache of its own, and the captures are compared too.
     - test_runner (test_conditions_of_one_process_share_a_job_and_equal_jobs_of_their_own).
   * - R78
     - A job of one cell, process corner and kind limits the jobs of a round that grows one training set to one per kind, so that workers idle on many cores.
     - low
     - None yet. On 2 cores the build's ngspice workers were busy for 0.98 of their wall time (the simulation cost manual).
     - Open.
   * - R79
     - The movement rule accepted a time vector with NaN or inf in it, which gave a share of NaN or 0 that passed, and a 2-D input ended in a traceback.
     - medium
     - Time must be one-dimensional, finite and rising.
     - test_measure (test_waveform_that_cannot_be_judged_fails).
   * - R80
     - The behavioural model runs of playback are judged over their windows, but their movement is not measured.
     - low
     - None yet. A model run that still moves shows in its crossing and voltage figures.
     - Open.
   * - R81
     - The plan gave no rule for the margin of a capture window, and Out4mA's window of the open line and playback is twice what its last movement needs.
     - low
     - The method manual gives each capture window's margin after the last movement, 2.0 to 3.4 ns. The windows of the open line and playback were not changed.
     - The method manual's section Transient windows.
   * - R82
     - For Out4mA at max into 50 ohm to iovdd, 0.1% of the swing is 0.3 mV, near ngspice's default tolerances.
     - low
     - None yet. The build does not print each capture's movement.
     - Open.
   * - R83
     - The diode study stops at the first completed run that still moves, where it lists stopped and halted runs one by one, and it has not been run since the capture windows changed.
     - low
     - None yet.
     - Open, with the study's rows in signoff/pending.
   * - R84
     - The test of the shortest capture window of Out4mA at min used 300 and 302 steps, which does not show that 302 is the shortest that passes.
     - low
     - The test uses 301 steps, which move 0.105% of the swing and fail, and 302, which move 0.0995% and pass.
     - test_windows (test_capture_window_of_out4ma_at_min).

Review of the kit tables
------------------------

R85 to R89 were found while the kit benches were built, from runs of the sample models against the kit's files. R90 to R93 come from one fresh reviewer, who read the change with its requirements and ran the shortest case that shows each, on a copy of commit 5e0e5f7 and on the kit benches' reports of a sign-off run of that commit's code.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R85
     - Every Liberty file of the kit gives output_voltage (pad) from 0 to 3.3 V and input_voltage (core) from 0 to 1.2 V, the slow and fast files too. A threshold taken from those groups times the slow file's pad at 1.65 V against its 3.0 V rail.
     - medium
     - Each threshold is a share of the rails of its pin, which the voltage_map of the pin's related power and ground pins gives. A file whose rails are not the column's fails the bench.
     - test_agreement (test_a_library_the_benches_cannot_time_fails and test_timing_of_the_case_library).
   * - R86
     - The kit's dummy Liberty ends simple attributes at the end of the line without a semicolon, so a parser that needs the semicolon fails on the kit's folder. A first parser that read a value up to the next semicolon joined two attributes into one value without an error.
     - medium
     - A simple attribute is one value ended by a semicolon or by the end of its line. A second word before either fails with the line.
     - test_liberty (test_a_garbled_file_fails and test_a_simple_attribute_may_end_at_its_line), and every Liberty file of the kit read by library_for.
   * - R87
     - The behavioural deck into a capacitor alone stopped with "singular matrix: check node pad" at its operating point.
     - medium
     - The pad leaks 1 Gohm to ground beside the load, as at the open end of the playback line.
     - test_agreement (test_played_back_delay_against_a_hand_calculation) and the kit benches.
   * - R88
     - The drive strength document gives no supply or temperature for any of its conditions, and only the kit's input performance document gives those of SLOW_ROOM, so its NOM, SLOW and FAST currents can't be placed at a condition from the kit's files.
     - low
     - Each IBIS column is compared with the condition that bears its name, NOM, SLOW or FAST, as the method manual's section Kit tables gives once.
     - test_drive (test_the_document_conditions_follow_the_drive_order_of_the_columns) and the kit benches, whose current errors the accuracy manual gives.
   * - R89
     - The played-back model into the smallest load of its Liberty table, 1 or 2 pF, falls up to 6.67% ahead of the kit pad (InOut30mA at typ into 1 pF), against at most 3.66% at the largest load (Out30mA at max into 30 pF), in the kit benches of .ci/run at 5e0e5f7. The playback bound of 5% of the delay into lines would not hold there.
     - low
     - None yet. The bench reports it as direct_delay_error_pct, which no row gates.
     - Open, with the row inbisfit:study:small_load_delay in signoff/pending.
   * - R90
     - The gated figure is the median of the two currents and twelve delays, which the currents hardly move. With the document's SLOW and FAST exchanged and its sink and source headings exchanged, every test passed, and the current errors of Out16mA were 61% to 173% while every median stayed under 10%. At NOM the document gives equal sink and source currents, so no test at typ could see the headings exchanged.
     - high
     - Project rows CELL_kit_current and CELL_kit_delay bound the worse current error and the median delay error at the specification's 25%. The document parser refuses a negative current.
     - The kit benches, test_drive (test_each_kind_from_its_own_heading with unequal made-up currents, and test_the_document_conditions_follow_the_drive_order_of_the_columns) and test_agreement.
   * - R91
     - slew_derate_from_library was multiplied into the slew index, where Liberty divides by it. The kit's files all have a derate of 1, so no figure changed.
     - medium
     - The index is the time between the slew thresholds divided by the derate.
     - test_agreement (test_a_derated_slew, thresholds of 30 and 70% with a derate of 0.5).
   * - R92
     - A negative unate arc, or one with no timing_sense, was taken as it stands and its cell_rise paired with a rising input. An index of inf passed the check that indices rise, and a lookup past it gave the value at the last finite load.
     - low
     - Only a positive unate arc is read, and a table or index that holds a value that is not finite fails.
     - test_liberty (test_a_garbled_file_fails).
   * - R93
     - The tolerance of the rails and of the condition match, the check that both edges have one slew and the windows of the capacitive loads had no case just past their limits.
     - low
     - Cases just inside and just past each limit.
     - test_liberty (test_a_supply_just_off_the_condition), test_agreement (test_a_rail_just_off_the_condition, test_slews_of_the_two_edges_just_apart and test_windows_hold_the_latest_crossing_with_its_margin).

Review of the timed paths
-------------------------

R94 to R102 come from one fresh reviewer, who read the path bench with its requirements, ran all 15 driver columns through both paths with the sample models, and ran the shortest case that shows each finding on the code before its fixes. The ten patches of R97 were then applied to copies of the fixed code, and test_path fails on each.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R94
     - Where the timing level moved to an edge's midpoint, nothing asked the model to reach the threshold. A transistor staircase with its first plateau 6.2 mV past the threshold, against a model that stalls 5 mV short of it, gave an error of 0.06% on both edges and passed.
     - high
     - The model path must cross the threshold within its window too. The delays of both paths to the threshold are reported, and the model's crossing of it counts toward the last crossing.
     - test_path (test_model_that_never_reaches_the_threshold_fails_on_a_moved_edge and test_model_plateau_just_short_of_the_threshold_is_timed_at_the_edge).
   * - R95
     - The margin was taken from a plateau's lowest and highest voltages, which include the tail of the edge that arrives into it. Out4mA at max rising had a margin of 0%, and three falling edges at min whose plateau levels lie 10.8% (Out4mA), 5.11% (Out16mA) and 5.10% (TriOut16mA) of the step past Vinl were timed at an edge's midpoint instead of at Vinl.
     - medium
     - The margin is taken from the plateau's level, its median.
     - test_path (test_margin_is_taken_from_the_level_of_a_plateau_with_an_arriving_tail, with exponential tails and plateaus 4.99%, 5.01% and 8% past the threshold).
   * - R96
     - A first plateau that creeps from 0.60 to 0.64 V over its round trip crosses a threshold of 0.625 V at 4.04 ns. A flat model at 0.61 V crosses it at 5.50 ns, 36% late, but both were timed at the next edge's midpoint and the error was 0.106%.
     - medium
     - Where the threshold lies within the voltages of a plateau whose level lies short of it, and the level is to move, the bench fails.
     - test_path (test_far_end_that_creeps_across_the_threshold_fails).
   * - R97
     - Every synthetic plateau was exactly flat and every margin case had its plateau past the threshold. test_path passed with the edge into the nearest plateau always taken, with the receiver delay taken from the timing level, without the check of the midpoint, with the margin from the plateau's extremes, and without the model's crossing of the threshold.
     - medium
     - Cases of a plateau short of the threshold, of the receiver delay on a moved edge, of a midpoint within the margin, of tailed plateaus and of the initial level nearest the threshold.
     - test_path. Each of ten patches of inbisfit/path.py, the five above, Vinl and Vinh exchanged, the error doubled, the initial level taken as the nearest plateau, the plateau error unsigned and the creep check removed, fails it on a copy.
   * - R98
     - The margin and the plateau error were positive above the threshold, which is past it on a rising edge and short of it on a falling one.
     - low
     - Both are signed in the edge's sense, so that their sum is the model plateau's own margin.
     - test_path (test_plateau_within_the_margin_moves_the_timing_level and test_model_plateau_just_short_of_the_threshold_is_timed_at_the_edge on both edges).
   * - R99
     - The plateau nearest the threshold was often the initial level, whose plateau error of 0 said nothing about the model.
     - low
     - The nearest plateau is taken after the initial level.
     - test_path (test_margin_is_never_taken_from_the_initial_level).
   * - R100
     - Out4mA at max rising rests 7 mV past Vinh for 3.5 ns while p2c stays low, and its far end falls back under Vinh before the next step, so the receiver delay from the first crossing is the time to the next step.
     - low
     - Each edge counts the transistor far end's crossings of the threshold, and the method manual says that the receiver delay runs from the first. The delay itself stays ill-conditioned on such an edge and is reported only.
     - test_path (test_far_end_that_comes_back_over_the_threshold_is_counted).
   * - R101
     - No check held the path windows to their margin over the latest crossing.
     - low
     - A test runs each driver at min with the sample models and asks that the window after the stimulus hold half again of the latest crossing.
     - test_path (test_windows_hold_the_latest_crossing_at_min_with_half_again).
   * - R102
     - The printed delay of a moved edge is not the delay to the threshold, and the 10% bound includes the 2 ns line, so on the strong drivers at max it is about 30% of the driver's own delay.
     - low
     - The delays of both paths to the threshold and the error without the line are reported.
     - test_path (test_delays_and_receiver_delay_against_a_hand_calculation and test_plateau_within_the_margin_moves_the_timing_level).

Review after the kit and path benches
-------------------------------------

R103 to R107 come from building the project again from clean clones at d408b9e with an empty HOME and timing it, and R108 to R117 from one fresh reviewer's reading of the plan for the next release, with the five other buffers, the component with its package and pairs, the budgets and the layout. R106 and R108 to R114 are fixed with the component and the differential pairs. R116 stays open and names the part whose build covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R103
     - InOut30mA's p2c transfer cost 159 of the cell's 323 CPU s and of the training set's 671 on 8 cores, 13 times the In pad's, because both swept the pad from 0 to iovdd and back in 1 mV steps at 36 conditions and the I/O pad's netlist holds its output stage. InOut4mA and InOut16mA would add as much again.
     - medium
     - A coarse sweep of 50 mV steps must show one switching region in each direction, and 1 mV sweeps up and down then cover a window of both regions.
     - test_thresholds (test_windowed_transfer_equals_the_full_sweep_at_the_columns for InOut30mA and In at typ, min and max within 0.1 mV, test_two_switching_regions_fail, test_no_switching_region_fails, test_a_window_that_misses_the_crossing_fails, test_garbled_coarse_sweep_fails and test_garbled_fine_sweep_fails). The build's table of CPU time gave InOut30mA's transfer 189.5 CPU s at ab34ab2 and 15.9 CPU s at 476cce3, each building InOut30mA and In with 2 workers on cores 0 and 1 into an empty cache.
   * - R104
     - The tests ran on one core, 283 s of the 580 s run on 8 cores and 281 s of 1080 s on 2. The five capture tests against a 2 ps run took 142 s of a 294 s run, and each new driver adds one of 15 to 47 s.
     - medium
     - The tests run under pytest-xdist on the cores that the process may use, each worker with its own run cache and run folders, the longest first. Each capture test against a 2 ps run is split by driver and column.
     - The performance manual's section Tests. The goal of at most 60% of 281 s on 2 cores is missed, and signoff/pending lists the miss with its figures.
   * - R105
     - The package root held 22 modules side by side, the three studies, the modules of the sign-off benches and the readers of the kit's documents beside the product path, so the folder did not show the stages, and the component would add more.
     - low
     - The stage folders of the architecture's section Layout.
     - A build and a sign-off at ab34ab2 in the folder of a build at d408b9e, which took all 1896 runs from the cache. Every deck of the 69 build jobs and of the 708 sign-off jobs was equal byte for byte to those of d408b9e, the six models equal apart from [Date], and values.csv equal in every row that both runs hold.
   * - R106
     - Every written model had [Package] at zero and there was no file for a chip, so an integrator who got a pad ring received no package of each pin and no [Pin Mapping] between the 3.3 V and 1.2 V rails.
     - high
     - ``inbisfit component`` writes the pad ring as one component with [Package], R_pin, L_pin and C_pin on every row of [Pin], [Pin Mapping] of the iovdd, iovss, vdd and vss buses, and the models of its cells.
     - test_component (test_ring_component_passes_both_readers_with_every_model_as_the_build_wrote_it, test_mapping_ties_pads_to_the_io_rails_and_supplies_to_their_nets and the checker's pin, package and pin_mapping tests), the rows component_checker and component_reader.
   * - R107
     - The README said that the timed paths stand on the pending list, and they are built.
     - low
     - The sentence names what is not built yet.
     - Reading the README.
   * - R108
     - The package bench could not see the package. A linear 30 ohm source behind R_pin 0.25, L_pin 3.1n and C_pin 0.6p into the 40 ohm line crossed 55 ps later than without it, against a bound of about 120 ps for Out30mA, and C_pin on the die side moved the crossing by 0.3 ps. Both decks took the package from the pin table through the same code.
     - serious
     - Both decks read the values back from the written component. The bench reports the die pad's first overshoot and proves the order and values of the package by the ringing of an open pin, period and first peak, against a hand calculation from the pin table, through the package deck code.
     - test_package (test_ringing_of_the_written_package_meets_the_hand_calculation, and test_each_planted_package_fault_fails_the_hand_calculation with C_pin on the die side, L_pin and C_pin exchanged in the writer, and L_pin, C_pin or R_pin doubled, each a patch applied to a copy), the package rows.
   * - R109
     - On 100 ohm across the far ends of a pair the common mode is a DC balance of a saturated pullup against a saturated pulldown. With the committed Out4mA model at min, 1% of the pulldown table moves it by 23 mV, 11% of the 0.206 V swing, so a 5% row would hold the tables to about 9 uA where the model rows allow 400 uA.
     - serious
     - The common mode is gated on the load of 50 ohm to Vcc / 2 only. On the 100 ohm load the bench reports its change at the crossing from the run's own level before the edge.
     - test_differential (test_common_mode_error_on_each_side_of_the_bound, test_common_mode_change_is_taken_from_each_run_s_own_level and test_worst_takes_each_figure_from_the_cases_that_it_judges_in_both_orders), the rows out4ma_diff_common_mode and out30ma_diff_common_mode.
   * - R110
     - The plan wrote tdelay as the inverting pin's lag. The usage rules of [Diff Pin] define it as the launch delay of the non-inverting pin relative to the inverting pin, so a core that launches N 50 ps after P would be simulated with P 50 ps after N.
     - serious
     - The tdelay columns of the pin table are the IBIS ones, written as given. The kit pads launch P tdelay after N. The sample's Out30mA pair has a tdelay of its own, which the models take from the written file and the kit pads from the pin table.
     - test_differential (test_kit_pads_launch_the_non_inverting_pad_lag_later, test_written_pair_is_the_pair_of_the_model_with_its_delays_and_packages), the row out30ma_diff_time and its planted fault tdelay_sign.
   * - R111
     - A pin of an Input or I/O model in [Diff Pin] becomes a differential receiver whose vdiff supersedes Vinl and Vinh. Two InOut30mA pins receiving complementary 1 ns edges would switch where P meets N, while each pad switches where P passes 0.59 V, 18% into a rising edge and 82% into a falling one, 0.32 ns off.
     - serious
     - A pair is refused unless both pins are of one Output or 3-state cell, and vdiff is 0. The table reader refuses a pair on an In, InOut or analog pin, on unlike cells, with a pin missing or with a pin in two pairs with one line that names both rows and exit status 2, and the checker holds the same rule on [Diff Pin].
     - test_component (test_bad_pair_is_refused_naming_its_rows, test_command_with_a_bad_table_prints_one_line_exits_two_and_writes_nothing, test_checker_diff_pin_rules and test_checker_refuses_a_pair_of_a_receiver_a_supply_or_unlike_models).
   * - R112
     - The In pad's package bench had no load of its own, because a receiver has no far end.
     - minor
     - The package lies between the end of the 50 ohm line, driven through 50 ohm, and the die pad, with C_pin at the line end, and the crossing is judged at the die pad.
     - test_package (test_driver_load_starts_at_the_pin_and_the_input_load_ends_there), in_package_time.
   * - R113
     - A pin table that named its pins after the pads (PAD_12) was written and passed both readers, although IBIS 5.0 allows 5 characters for a pin name and 9 for each package value. The peer reader skips [Pin Mapping] and [Diff Pin].
     - minor
     - The table reader and the checker hold each field to its IBIS 5.0 length. The README and the method manual say that only the project's checker reads [Pin Mapping] and [Diff Pin].
     - test_component (test_field_just_past_its_length_is_refused, test_command_with_a_bad_table_prints_one_line_exits_two_and_writes_nothing, test_checker_pin_rules_with_a_case_just_past_each_limit and test_checker_bus_label_just_past_fifteen_characters).
   * - R114
     - Yosys 0.69 gives ``inout [4:1] gpio`` the offset 1 and ``inout [0:1] rev`` the upto attribute, so names built from a bit's position in the JSON list call the pads gpio[0] and rev[1], and a rule of one pin a port refuses every bus with two pads. The kit's Verilog gives the supply pads ports, other copies none.
     - minor
     - Every check is keyed on port bits, named with the port's offset and upto. The supply pads are recognised by their cell names.
     - test_component (test_port_bits_are_named_by_offset_and_upto, test_ring_chip_gives_each_pad_its_port_bit and test_sample_table_matches_its_chip).

   * - R115
     - The plan's fallback of a CI sample of cells would fail the locked rows of every cell left out, because no accuracy row may stand on the list once its bench exists.
     - minor
     - Every locked cell is built in CI, and cost is cut inside cells.
     - The performance manual's section Eleven cells, with .ci/run at 7ad849c building and signing off all eleven cells in 1605 s on 2 cores.
   * - R116
     - The plan for the buffers on the core supply played back into capacitances and RC wires instead of the 40 and 65 ohm and open lines of the brief.
     - minor
     - The three line loads stay, and the capacitive and RC loads are added beside them.
     - Open until the buffers on the core supply are built, a part of a later release that stands on signoff/pending.
   * - R117
     - A fine transfer window whose ends lie off the full sweep's 1 mV grid shifts each threshold by that offset, up to 1 mV, and fails its own 0.1 mV test.
     - minor
     - The window's ends lie on whole millivolts of the full sweep's grid.
     - test_thresholds (test_windows_end_on_the_full_sweeps_grids and test_windowed_transfer_off_the_millivolt_grid).

Review of the differential pairs
--------------------------------

R118 to R122 were found while the differential pairs and their benches were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R118
     - A bench whose kit pads and models both took the lag and the packages from the written file would pass a writer that reverses the sign of tdelay, as both decks taking the package from one source did in R108.
     - serious
     - The models take the lag and the packages from the written file and the kit pads from the pin table.
     - The planted fault tdelay_sign, which reverses the sign in the writer and must fail out30ma_diff_time.
   * - R119
     - A sign error of tdelay moves the differential crossing by the lag, so a pair with a tdelay of 0, or one shorter than its bound, would not show it. Out30mA's bound is 89 to 156 ps over the three columns.
     - serious
     - The sample's Out30mA pair launches its non-inverting pin 150, 200 and 120 ps ahead at typ, min and max, and its Out4mA pair has a tdelay of 0.
     - test_component (test_sample_pairs_are_two_out4ma_pins_and_two_out30ma_pins_with_a_tdelay_of_their_own), the planted fault tdelay_sign.
   * - R120
     - The sample component can't be written, because the sample holds five cells that the cell table lacks. A diff bench that wrote the whole sample would fail for pads that it does not judge.
     - serious
     - The diff bench cuts the sample pin table down to the pair of its cell and the POWER and GND rows, as the table writes them, and writes that component.
     - test_component (test_pair_table_keeps_the_pair_of_the_cell_and_the_supply_rows_as_written, test_pair_table_without_a_pair_of_the_cell_fails), the diff rows.
   * - R121
     - The package deck lines name their elements rpin, lpin and cpin and their inner node package, so two packages in one deck would share names and nodes.
     - minor
     - The pair takes the package deck lines of each pin with the suffix p or n on every element name and the inner node, so that the planted package faults still reach the pair decks.
     - test_differential (test_packaged_pair_puts_each_pin_s_package_between_its_die_pad_and_its_line_end).
   * - R122
     - The hand calculation showed a doubled or reversed lag and exchanged pins only as arguments that the test passed, so a fault in the pair's deck code itself was not shown to fail it.
     - minor
     - The three faults are patches in tests/faults, each applied to a copy of the package, where the same hand calculation runs.
     - test_differential (test_each_planted_pair_fault_fails_the_hand_calculation).

Review of the component's sign-off
----------------------------------

R123 to R127 were found when the component was first signed off whole, on branch component at 9bc45c3 and a042015 and in a trial merge of component at 9bc45c3 with drivers at d8f2ae5 and analog at 66aa3fe, which no branch keeps.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R123
     - Each package bench wrote the whole sample component, which holds the five buffers that branch component does not build, so in the sign-off at 9bc45c3 all nine package runs ended with "sg13g2_IOPadTriOut4mA is a cell that the build has no model for", a cell that none of them judges.
     - serious
     - The bench cuts the sample pin table down to the row with the largest L_pin, the first of equals, the first row of its cell and every POWER and GND row, as the table writes them, and writes the component of that table. Its figures at a042015 equal those of the trial merge, whose benches wrote the whole sample, to the last printed digit.
     - test_component (test_package_table_keeps_the_largest_package_the_first_pin_of_the_cell_its_pair_and_the_supply_rows, test_package_table_takes_the_largest_l_pin_in_any_order_and_the_first_of_equals, test_package_table_without_the_cell_or_with_a_garbled_l_pin_fails and test_package_table_without_its_file_or_column_fails), the package rows at a042015.
   * - R124
     - The bench component_sample must write the whole sample, so component_checker and component_reader can't pass on a branch without the five other buffers, and the project's pending check refuses both rows on the list because their bench exists.
     - medium
     - Both rows stood on the list with the figures of the trial merge, 0 checker messages and 0 peer reader errors on 32 pins and 11 models, until drivers and analog were merged, and left it then.
     - test_component (test_sample_table_matches_its_chip, a strict xfail while the cell table lacks cells of the sample), the rows component_checker and component_reader in the build and sign-off at 655bf01.
   * - R125
     - The README's example wrote the sample component, which the command refuses with exit status 2 on this release.
     - low
     - The example wrote the ring table and chip at 3.3 V and 85 C until the five other buffers were merged, and writes the sample since.
     - test_component (test_command_writes_the_component_and_prints_its_path on the ring table), reading the README.
   * - R126
     - No test held .ci/run to its check that ngspice and yosys are on the PATH, none held the command's refusal of a missing chip file to exit status 2 with nothing written, none showed that the peer reader skips [Pin Mapping] as the manuals say, and of the fields that share one of the checker's length limits only one was tested past it.
     - low
     - Tests of each, the first on a copy of .ci/run in an empty folder.
     - test_ci (test_ci_stops_when_a_tool_is_not_on_the_path), test_component (test_command_without_its_chip_file_is_refused, test_peer_reader_skips_pin_mapping_so_only_the_checker_sees_a_garbled_row and test_checker_field_just_inside_and_just_past_its_length).
   * - R127
     - Behind the package the models overshoot at the die pad where the kit pad rings less. Out4mA at max falling into the open line overshoots 21.0% of the first step in the model against 1.00% in the kit pad, and the In pad's model 7.5 to 8.9% where the kit pad overshoots less than 0.01%.
     - low
     - No row bounds the overshoot, and the gated crossings stay within 0.505 of their bound. The accuracy manual gives the overshoot errors of each bench beside the crossings.
     - the package benches' die_overshoot_error_pct_of_step at a042015.

Review of the other four drivers
--------------------------------

R128 to R130 were found while TriOut4mA, TriOut30mA, InOut4mA and InOut16mA were built and signed off, in runs of the build's own code at commit 55ef9f6 on cores 2 and 3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R128
     - InOut16mA's transistor pad falling into the open 50 ohm line at max, ff, 3.6 V, -40 C, stops with "timestep too small" at the iovdd source while the pad settles, 17.6 ns after the stimulus with the playback's maximum step of 15 ps and 16.3 ns after it with 10 ps, so its playback bench fails at max. With 12 ps and with 20 ps the run completes. Its other 17 playback runs, and the 54 runs of the other three new drivers, complete with 15 ps.
     - high
     - The cell record carries a playback maximum step, 12 ps for InOut16mA, and every other cell keeps 15 ps, so no figure of another cell changes. All 18 playback runs of InOut16mA complete with 12 ps.
     - test_playback (test_playback_takes_the_maximum_step_of_its_cell), and playback_inout16ma at typ, min and max in the sign-off at 55ef9f6, worst 0.236 of the crossing bound.
   * - R129
     - The capture, playback, load and path windows of the four new drivers were copies of those of the pads with their output stages, and no tool measured a last movement, so the method manual's table of last movements could not be made again for a new cell, nor its margins checked.
     - medium
     - ``inbisfit study windows`` runs each driver's captures over 20 ns and its playback loads as the playback bench runs them, at ss, 3.0 V, 125 C and ff, 3.6 V, -40 C, gives the last movement of each kind with its run, and fails where a window ends before it. Its figures for the first six cells equal the manual's within 0.01 ns for the captures and 0.05 ns for playback. The load and path windows are held to the latest crossing at min by the tests of the kit and path benches.
     - test_windows (the last movement just past the limit, a run still moving at its end, garbled waveforms, the latest of two in both orders, a window of 169 and 170 steps against a movement until 1.199 ns), test_agreement and test_path (the window tests over every driver of the table), and the study at 55ef9f6.
   * - R130
     - The first windows study ran the open line of ``decks/line.sp``, a T element, as the diode study does. TriOut30mA falling at max stopped with "timestep too small" at the iovdd source 19.2 ns after the stimulus, the case of R14 with the pad at the near end of the line. The diode study runs only Out16mA and Out30mA, where T completes.
     - low
     - The windows study runs the playback bench's own loads, LTRA lines, which complete at both corners for every driver and are the runs that the playback window must hold.
     - The windows study at 55ef9f6, with every playback run of the nine drivers complete.

Review of the merge
-------------------

R131 to R133 were found when the branches of the analog pad, the four other drivers, the component and the pairs were merged into one build of the eleven cells at 655bf01.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R131
     - The pairs pair pin 1 of the sample, its largest package, with pin 2. The package benches' cut of the sample kept pin 1 without pin 2, so the table reader refused the cut with "the pair of 1 and 2 has no row for 2" and every package bench would have stopped.
     - serious
     - The cut keeps the row that a kept row pairs with.
     - test_component (test_package_table_keeps_the_largest_package_the_first_pin_of_the_cell_its_pair_and_the_supply_rows), the package rows in the build and sign-off at 655bf01.
   * - R132
     - The test that the sign-off configuration covers every cell read a cell from every bench and stopped on component_sample, which has none.
     - minor
     - The test judges the benches of the kinds that each cell or each driver has, and leaves the package, pair and component benches to their own tests.
     - test_cells (test_sign_off_configuration_covers_every_cell_of_the_table and the two tests of a cell added to and left out of the table).
   * - R133
     - The refusal of a pair on an analog pin was tested with a pair of the analog pad and the In pad, which became a pair of unlike cells once the analog pad was a cell of the table, so the Model_type rule was no longer reached.
     - minor
     - The case pairs two analog pins.
     - test_component (test_command_with_a_bad_table_prints_one_line_exits_two_and_writes_nothing, the case of two analog pins).
