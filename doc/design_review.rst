===================
Design review table
===================

.. default-role:: literal

Each row holds one finding with its severity, its fix (built, or not yet and why) and what covers it: a test
named `file::test` (the file under tests/ or src/), a report, or the key of its row on signoff/pending. The
severity rates what a timing engineer would lose. **High** means wrong sign-off numbers, **medium** a gap in
a budget or in what a check can catch, and **low** a detour that costs nothing in the figures.

R1 to R31 are the findings of "rumble-couple: design review of the architecture", and cases 1 to 3 those of
the second plan review, each held by its deck in tests/cases/review2/ (see the README there). Those two tell
each case with its figures. O1 to O37 come from the project's own runs, told in the reports and tests cited,
but for O11's comparison, which a scratch model outside the project made. Section marks (§) refer to
"rumble-couple: architecture", and release 2 is its coupling (§7). A figure gives the commit of the run or
report that made it.

===========================  ========  ======================================================  ==================================================================
Finding                      Severity  Fix                                                     Covered by
===========================  ========  ======================================================  ==================================================================
R1 modes set on the inputs   high      Built. The mode table sets each aggressor line's edge   `xtalk/mod.rs::modes_are_set_on_the_lines_so_an_inverter_and_a_buffer_with_equal_inputs_switch_opposite`,
                                       from the victim line's, and each line's input edge      `coupled_deck.rs`, `xtalk/glitch.rs::a_dip_reads_below_a_high_rail_and_a_bump_above_a_low_one`
                                       comes from its own arc. A glitch's polarity is set on
                                       the lines too: a dip holds the victim line high
                                       against falling neighbours and a bump holds it low
                                       against rising ones, each driver's input following
                                       from its arc.
R2 the driver's side state   high      Built. A `timing ()` group a side state with `when`     `arcs_from_function.rs::aoi22_a1_has_exactly_three_side_states`,
                                       and `sdf_cond`, named in the nets file, `COND` in SDF.  `sdf_opensta.rs::conditional_cells_are_annotated_but_for_dead_arcs_and_add_up`
R3 alignment misses worst    high      Built. τ is searched over a window past the victim's    `xtalk/search.rs::an_extreme_that_stays_at_the_end_fails_and_is_never_reported`,
                                       last crossing, widened where the extreme lies at an     `xtalk/search.rs::the_largest_before_a_drop_is_found_and_not_the_point_past_it`,
                                       end, and refined by counted bisection; ngspice          `[[spec]] coupled_delay_ratio`, reports/coupled-delay-proof.md
                                       searches on its own.
R4 middle track unfailable   medium    Partly built. The field solver gives the full matrix    `wire_solver.rs::thesis_table_5_ratios`, reports/wire-fit.md,
                                       (the thesis's table 5 ratios within 0.6 %). Worst       `plan:xtalk-worst-victim`, `plan:prove-worst-victim`
                                       victim not yet (release 2).
R5 sign of equation 3-2      medium    Built. The coupled transient with step sources behind   `xtalk/glitch.rs::the_thesis_two_line_bump_is_signed_and_peaks_at_equation_3_3`
                                       1 kΩ gives the signed bump (VDD/2)[e^(−t/R(C+2Cm)) −
                                       e^(−t/RC)]: 393.777 mV at t = RC against 393.775 mV,
                                       and its peak 412.504 mV at 1386.30 ps against equation
                                       3-3's 412.5 mV at RC ln 4 (3.3 V, 1 pF, 0.5 pF; the
                                       test at 3ebb54c). The test holds the sign, so a
                                       flipped bump fails.
R6 lumped C, NaN in a worst  high      Built for release 1. 0 Ω `*RES` joins a lumped line,    `spef_roundtrip.rs::zero_ohm_resistors_merge_a_lumped_net_into_one_node`,
                                       its Ceff is y1, and a non-finite figure is an error,    `dcalc_ceff.rs::ceff_of_a_lumped_load_is_the_load`,
                                       in worst-ofs too.                                       `wire/mod.rs::worst_picks_the_largest_magnitude_in_either_order`,
                                                                                               the stage proof's `[[spec]]` rows (reports/stage-proof.md)
R7 Δd from the quiet delay   medium    Built. Δd is each coupled delay less the release-1      `[[spec]] delta_delay_ratio`, reports/coupled-delay-proof.md
                                       grounded delay, so quiet is a row of its own. On
                                       bus8's line4 it is −58 ps rising, and ngspice's −58
                                       (reports/coupled-delay-proof.md).
R8 functions past range      high      Not yet (release 2). "none" or "any" outside the        `plan:xtalk-worst-case-functions`
                                       range, and an inverse only where the function is
                                       monotone.
R9 screen inside its error   high      Not yet (release 2). Bands over, within error and       `plan:xtalk-screen`
                                       clear, and a non-finite figure is an error.
R10 worst-victim near-ties   medium    Not yet (release 2). Near-ties are all reported, and    `plan:xtalk-worst-victim`, `plan:prove-worst-victim`,
                                       the order test runs on an asymmetric bus.               `plan:fault-edge-track-victim`
R11 proofs without budget    medium    Built. The characterisation, the stage, path,           reports/signoff-tt.md (Budget), reports/coupled-delay-proof.md,
                                       coupled-delay and glitch proofs count their decks and   reports/glitch-proof.md, `report.rs::the_coupled_proofs_add_up_and_one_just_past_its_budget_says_so`
                                       core-seconds, and tests/run times each step into the
                                       sign-off report's budget table, which also sums both
                                       coupled proofs. Together they took 236 decks and 921.0
                                       processor seconds against §12's 400 and 1,800
                                       (reports/signoff-tt.md, the .ci/run of 38a41d9).
R12 5 %/2 ps spent twice     high      Built. Middles within max(1 %, 0.05 ps) of bilinear,    `refine.rs::a_middle_just_over_the_bound_gains_a_point_and_one_just_under_does_not`,
                                       figures from pin waveforms. The stage proof's worst is  `dcalc_second_simulation.rs::the_ccsn_tables_as_table2d_sources_give_the_receiver_delay_and_slew`,
                                       0.61 in delay and 1.00 (0.998) in slew, and its rows    `[[spec]] stage_delay_ratio`, `stage_slew_ratio`
                                       gate (reports/stage-proof.md, the .ci/run of 9a3dd9f).
R13 20 mV budget not split   medium    Built. At bus5 line2, a bump with one aggressor (the    `glitch_shares.rs::the_shares_at_one_point_add_up_by_hand`,
                                       case's own layout, its error -1.82 mV the median of     reports/glitch-proof.md (the 20 mV budget's shares)
                                       the glitch proof's rows), each share is measured
                                       against ngspice: the aggressor waveform -0.83 mV (plan
                                       8), forcing each aggressor's driver pin to ngspice's
                                       waveform; the holding current -0.40 mV (plan 6),
                                       forcing the victim's; sections and timestep -0.21 mV
                                       (plan 3), ngspice at twice the sections and half the
                                       step; 18.56 mV left of 20 (f7c5986).
R14 timed paths not proved   high      Built. Each fed net takes the receiver pin's waveform   `path_proof.rs::a_path_arrives_as_its_stages_add_and_opensta_with_its_sdf_agrees_at_every_pin`,
                                       into its CCS noise driver, and the SDF and the drivers  `path_proof.rs::the_worst_of_two_unequal_path_errors_is_picked_in_both_orders`,
                                       without a model take its equivalent ramp. Over the 40   `path_deck.rs::a_failed_run_is_an_error_of_the_path`,
                                       paths (80 edges) the gated worst is 0.72 of the bound   `[[spec]] path_delay_ratio`, `path_sdf_ratio`, reports/path-proof.md,
                                       for the calculator and for OpenSTA with our SDF, and    `path:AOI22xp5_ASAP7_75t_SL/B1-Y/A1=0,A2=0,B2=1`,
                                       0.77 with the equivalent ramp handed on. OpenSTA's      `plan:equivalent-ramp-by-delay`
                                       dmp_ceff_elmore reaches 4.42 and arnoldi 7.43 (the
                                       .ci/run of 811a18c on a clean clone). The ramp is not
                                       yet chosen to match the receiver's delay.
R15 one-second budget        medium    Partly built. Release 1 and the coupled transient run   `prove_speed.rs::opensta_times_both_calculators_on_bus2`,
                                       on the reduced network (R27). On bus8 release 1 takes   `liberty_fits.rs`, `plan:calc-budget`
                                       39.0 ms of delay calculation and 48.3 ms with its
                                       inputs read, against 179 ms and 195 ms on `--exact`,
                                       1,292 times faster than ngspice with the kit's cells
                                       and 66 times slower than OpenSTA's arnoldi (0.59 ms).
                                       Most of what reading the inputs added was the CCS
                                       noise fit, now read from the fit file beside the
                                       Liberty. The coupled delay of bus8, all modes and
                                       counts, takes 36.5 s on one core, 190 times faster
                                       than ngspice on the proof's decks, against goals of 30
                                       s and 1,000 (reports/delay-speed.md and
                                       reports/coupled-speed.md, the .ci/run of 457d3b8).
R16 grid short of the loads  high      Built. Loads from 0.18 fF to 200 µm of the heavier of   `grid.rs::the_load_grid_holds_the_kit_index`,
                                       M2 and M3 in odd mode, or the kit's top, slews as in    `grid.rs::envelope_from_the_rules`,
                                       R26, limits from the grid's ends.                       `grid.rs::floor_against_the_pins`
R17 zero-crossing delays     medium    Built. Bound max(1 %, 0.05 ps), and an arc that misses  `refine.rs::a_value_near_zero_is_held_to_the_floor`,
                                       leaves alone (none at 13de3a3, reports/signoff-tt.md).  `arcs_on_pending.rs::a_left_out_arc_off_the_list_fails`
R18 step set from the edges  high      Built. tmax is 1/50 of the expected output edge, or of  `stimulus.rs::the_step_is_a_fiftieth_of_the_output_edge`,
                                       the delay where that is shorter (down to half the       `stimulus.rs::a_delay_shorter_than_the_edge_ties_the_step`,
                                       edge), and the ramp's corners are PWL breakpoints.      `stimulus.rs::the_reference_agreement_is_two_per_mille`,
                                       Three corners a cell and edge (36 decks) agree with a   `characterise/mod.rs::the_fast_input_heavy_load_corner_is_among_the_references`,
                                       0.05 ps step within 0.2 %. The output edge alone put    `timestep_corners.rs::a_fast_input_into_the_heaviest_load_holds_at_the_tied_step`,
                                       XOR2xp5 B at 2,560 ps and 92.16 fF 0.29 % off.          build/lib/tt/timestep.csv
R19 budget did not close     medium    Built. The six cells take 2433.6 core-seconds from an   reports/characterisation-budget.md, reports/signoff-tt.md
                                       empty cache, about 20.3 min on 2 cores against 25,
                                       where commit e201a36 took 34.1 min in the same session
                                       (176ba60 on a clean clone, 8 workers). The .ci/run of
                                       13de3a3 took 2857.2, 23.8 min.
R20 driver without its node  high      Built. The CCS noise model drives the calculator,       `dcalc/network.rs::two_linear_stages_into_one_capacitor_follow_the_lumped_drive`,
                                       BUFx8's internal node kept as a state coupled to the    `stage_chain.rs` (BUFx8 two stages), reports/ccsn-proof.md,
                                       output through the last stage's Miller capacitance. On  `dcalc_second_simulation.rs::the_ccsn_tables_as_table2d_sources_give_the_receiver_delay_and_slew`,
                                       the stage proof's 195 pins it drives, the worst is      `stage_shares.rs::at_p262_the_ccs_noise_driver_meets_the_slew_that_the_thevenin_driver_missed`,
                                       0.46 in delay and 0.59 in slew, and BUFx8 into          `[[spec]] stage_slew_ratio`
                                       resistive lines, which missed by up to 1.92 with the
                                       held-curve driver (reports/stage-proof-held-curve.md,
                                       13de3a3), is within it (the .ci/run of 9a3dd9f). The
                                       same tables as XSPICE table2D sources into the same
                                       network agree within 0.02 % at one point a cell.
R21 XOR2 one stage or two    medium    Built. The stage chain is found per timing group from   `stage_chain.rs`, the XOR2xp5 cases,
                                       its side state: two stages with the other input low,    `ccsn:XOR2xp5_ASAP7_75t_SL/A-Y/B=0`, `ccsn:XOR2xp5_ASAP7_75t_SL/B-Y/A=0`
                                       one with it high. Both two-stage groups miss the
                                       model's proof (O13).
R22 first stage by slew      high      Built. A first stage has its own dc_current and Miller  `ccsn/fit.rs::a_fit_finds_the_output_capacitance_that_made_its_vectors`,
                                       caps and is integrated onto an internal-node            reports/ccsn-proof.md, reports/path-proof.md,
                                       capacitance fitted to its vectors at all 19 grid        `path:AOI22xp5_ASAP7_75t_SL/B1-Y/A1=0,A2=0,B2=1`
                                       slews; the proof runs under an RC tail as well as a
                                       ramp. On paths, BUFx8 and XOR2xp5 behind resistive
                                       lines are timed within the path bound; one class of
                                       path is held (O17).
R23 mode model not gated     high      Not yet (release 2). The functions run on the coupled   `plan:prove-mode-model`, `plan:xtalk-mode-model`,
                                       transient, and the mode model must not lie below its    `plan:xtalk-worst-case-functions`,
                                       glitch at any glitch-proof point.                       `plan:fault-swapped-driver-resistances`
R24 Δd not proved            high      Built. Every victim and edge also runs grounded in      `[[spec]] delta_delay_ratio`, `[[fault]] opposite_as_same`,
                                       ngspice, and Δd is held to max(5 % of ngspice's Δd,     `coupled_fault.rs::the_three_line_case_holds_its_delta_delay_to_ngspice`,
                                       2 ps).                                                  `coupled_fault.rs::two_equal_lines_in_opposite_mode_cross_at_r_c_plus_2cc_ln2`
R25 four times the decks     medium    Built. Counts 1, 3 and 7 on bus8 and 1 and N−1 on       reports/coupled-delay-proof.md, reports/glitch-proof.md,
                                       bus3_rc and bus5 for delay, 1, 2 and N−1 on the glitch  `glitch_proof.rs::a_largest_past_the_grids_edge_widens_it_and_one_that_keeps_moving_away_fails`
                                       proof's six buses, ngspice's grid of 7 then rounds of
                                       4, at most 200 decks each, counted: 178 decks for
                                       delay (e0eff66) and 54 for glitch (5f2e958).
R26 slew axis stops short    medium    Built. √2 steps from 5 to 2,560 ps (19 points), so      `grid.rs::the_slew_grid`,
                                       bus8 gets its SDF. Doubling above 640 ps as planned     `sdf_opensta.rs::bus8_is_annotated_but_for_dead_arcs_and_adds_up`,
                                       left arcs out (O10).                                    `sdf_writer.rs::a_receiver_ramp_outside_its_table_names_the_pin_and_writes_nothing`
R27 PRIMA on a singular G    high      Built. The driver nodes and every receiver node are     `dcalc/reduced.rs::each_order_meets_the_closed_form_moments_of_a_small_tree`,
                                       voltage ports, only the interior block G_ii is          `dcalc/reduced.rs::a_lumped_line_is_timed_without_reduction_and_meets_the_whole_network`,
                                       factored (Cholesky), and its block Arnoldi basis over   `coupled_reduced.rs`, `plan:network-solver`
                                       all ports is congruence-projected at 2, 4, 6 and 8
                                       columns a port, never past the interior's size, in
                                       release 1 and in the coupled transient; a lumped-C
                                       line has no interior and is not reduced. A reduced
                                       two-line network gains no energy over a long held run.
R28 order check figures      high      Partly built. Two successive orders must agree on the   `dcalc/reduced.rs::the_agreement_check_takes_either_order_and_fails_just_past_its_limit`,
                                       run's own figures on one time grid (a switching line's  `dcalc/reduced.rs::a_network_whose_orders_never_agree_runs_whole_and_says_so`, `plan:network-solver`
                                       last crossing and slew within 0.1 %, a held line's
                                       peak within 1 mV), or the order rises, and a network
                                       that never agrees runs whole and is counted. The
                                       coupled check runs at the settled-victim run, at each
                                       search's extreme and at the aligned glitch, and reruns
                                       the search where a figure moves; it reads the victim
                                       line only (the full bus8 sweep made 342 checks and 64
                                       raises, 9ff9f31).
R29 step noise vs order      medium    Partly built. Release 1's Gear-2 takes a step set by    `dcalc/reduced.rs::the_step_limit_reached_is_an_error_naming_the_net_edge_and_time`,
                                       its local error, lands one on every threshold and slew  `[[spec]] stage_reduced_ratio`, reports/stage-proof.md, `plan:network-solver`
                                       level and input corner, and fails past a count of
                                       steps a transition; the stage proof gates the default
                                       against `--exact` within max(0.2 %, 0.04 ps), worst
                                       0.38 (p361, the .ci/run of 91c010f). The coupled step
                                       is set by its local error but rejects no step, lands
                                       none on a crossing and counts its steps a run.
R30 mode model no bound      high      Not yet (release 2). A victim coupled along its far     `plan:xtalk-screen`
                                       end peaks higher on the network than in the mode
                                       model, so a first pass on the mode model clears a net
                                       that is over. The first pass will be the
                                       charge-sharing bound, and the mode model is gated on
                                       bus points only.
R31 design nets at flops     medium    Not yet (the design's nets). A flop's clock-to-output   `plan:design-nets`
                                       arc gives no edge from timing_sense and no slew
                                       without its clock's, and a latch loop has no order.
                                       Such an arc will take both edges from its timing_type,
                                       clock slews will come from `set_clock_transition` or a
                                       flag, and a loop will be broken at the latch's D to Q
                                       and iterated by count.
case 1 worst τ at own τ      high      Built. ngspice searches τ on its own and extremes are   `xtalk_review2.rs::case1_the_largest_opposite_delay_is_ngspices_largest_and_not_the_delay_at_a_fixed_step`,
                                       compared. On the case's deck the calculator's largest   `[[spec]] coupled_delay_ratio`
                                       is 80.50 ps (1.61 T) against ngspice's 80.55 ps
                                       (tests/xtalk_review2.rs at 9f8ecca).
case 2 glitch not aligned    high      Built. Each aggressor runs alone first, is shifted so   `glitch_review2.rs::case2_the_aligned_glitch_is_ngspices_largest_and_not_the_glitch_of_inputs_together`,
                                       that its peak falls on the nearest aggressor's, and a   `[[spec]] glitch_error_mv`, reports/glitch-proof.md
                                       counted search follows. On the case's deck the
                                       calculator gives 240.13 mV at s = -39.47 ps against
                                       ngspice's sweep, 240.14 mV at -40 ps, and 135.83 mV
                                       with the inputs together against 135.92 mV
                                       (tests/glitch_review2.rs at 3ebb54c). On the kit cells
                                       the glitch proof holds the aligned peak of 26 rows to
                                       ngspice's own search within 7.24 mV (5f2e958).
case 3 SDF min not searched  high      Built. SDF min is the smallest same-direction delay     `xtalk_review2.rs::case3_the_smallest_same_delay_is_ngspices_smallest_and_not_the_delay_at_zero_offset`,
                                       over τ and count. On the case's deck the calculator's   `coupled_command.rs::bus8_line4_writes_its_rows_and_an_sdf_whose_min_and_max_paths_opensta_sums`
                                       smallest is 11.14 ps at τ = 9.9 ps against ngspice's
                                       11.11 ps (tests/xtalk_review2.rs at 9f8ecca).
O1 step tied to a fast ramp  medium    Built with R18. Over INVx1 and BUFx8 the output-tied    `timestep_corners.rs::a_fast_input_into_the_heaviest_load_holds_at_the_tied_step`,
                                       step took 212.1 core-seconds against 350.6 (4ead6a5     reports/characterisation-budget.md
                                       with a patch, reports/characterisation-budget.md).
O2 ABC needs 3 functions     low       Built. sta/map.tcl falls back to Yosys `cellmatch`      `yosys_map.rs::a_library_of_two_functions_falls_back_to_cellmatch`,
                                       where ABC refuses a library.                            `yosys_map.rs::the_committed_library_maps_the_adder_with_abc`
O3 singular matrix at OP     low       Built. Gmin stepping first. A singular matrix inside a  `meas.rs::a_singular_matrix_counts_unless_a_stepping_completes_after_it`
                                       stepping does not void a run where a stepping
                                       completes after it (ngspice goes on from a failed
                                       dynamic gmin stepping to true gmin and source
                                       stepping, as on p071 and p140 of the stage proof).
O4 one step fails ngspice    low       Built. "Timestep too small" runs once more at a step    `timestep_too_small.rs::the_breakpoint_case_of_aoi22_fails_as_timestep_too_small_and_runs_a_step_shorter`
                                       1 % shorter, and the cache keeps the failure.
O5 OpenRCX rows not smooth   low       None needed. The fit keeps every row and reports each   `wire_kit.rs::the_fit_to_the_rules_is_physical`,
                                       residual (worst −17.1 % on M2, +16.3 % on M3).          reports/wire-fit.md
O6 receiver slews past 640   medium    Built with R26. bus8's receiver slews reach 1013 ps     `grid.rs::the_slew_grid`,
                                       (reports/delay-bus8.txt, 13de3a3), inside the grid's    `sdf_opensta.rs::bus8_is_annotated_but_for_dead_arcs_and_adds_up`
                                       2,560 ps.
O7 two-pole on a lumped C    low       None in OpenSTA 3.1, which gives no arrival where       `prove_opensta.rs::every_calculator_times_rcv0_0_at_both_edges_of_bus2`
                                       Elmore is 0. The side-by-side leaves it out there.      (ignored, listed miss), `plan:opensta-two-pole-lumped-c`
O8 one pin C for the edge    medium    Built. CCS `receiver_capacitance` by pin, edge and      `stage_shares.rs::at_p168_the_first_receiver_capacitance_stands_for_the_receivers`,
                                       slew, one value before the threshold and one after.     `receiver_capacitance.rs::invx1_a_draws_less_before_its_threshold_than_after`
O9 BUFx8 input not settled   medium    Built. Charge decks double their window until the       `input_settle.rs::bufx8_a_rising_settles`,
                                       second half after the ramp carries under 0.1 % of the   `input_settle.rs::bufx8_a_falling_settles`,
                                       charge beyond the standing current. BUFx8's A takes     `characterise/mod.rs::an_input_current_that_goes_on_is_caught`
                                       0.840 fF on both edges, against 0.787 and 0.751 fF
                                       with the delay deck's window.
O10 zero crossings up top    medium    Built. Fall delays cross zero behind slow inputs into   `refine.rs::near_a_zero_crossing_both_bending_axes_gain_a_point`,
                                       light loads, where the bound is 0.05 ps. With slews     `refine.rs::the_round_limit_is_a_count`, `grid.rs::the_slew_grid`,
                                       doubling above 640 ps, two rounds left six arcs out of  reports/characterisation-budget.md
                                       the library (0.07 to 0.20 ps off), NAND2xp5 with both
                                       of its own. √2 steps to 2,560 ps left five. A third
                                       round left one or none as the step changed by 2 %,
                                       because a middle can miss by the sum of two bends that
                                       each pass at the edge middles. Now edge middles are
                                       held to the middle's bound, both axes split where only
                                       their sum misses, and no arc is left out.
O11 Miller seen from input   medium    Built. The Miller decks measure the charge that the     `characterise/ccsn.rs::the_miller_charge_is_what_the_dc_current_does_not_carry`,
                                       input ramp pushes into the held output beyond the       `ccsn_decks.rs::miller_caps_are_a_fraction_of_the_pin_and_the_last_stage_of_bufx8_is_the_larger`,
                                       stage's DC current, at the grid's fastest slew, not     `ccsn/fit.rs::a_miller_fit_finds_the_miller_capacitances_that_made_its_vectors`,
                                       the input's charge less its grounded part. In a         `ccsn/fit.rs::a_two_stage_miller_fit_finds_both_stages_miller_capacitances`
                                       scratch model outside the project, INVx1's input-side
                                       value (0.165 fF) left its slew 2.2 % slow at 20 ps
                                       into 0.72 fF; the output-side value (0.197 fF) held it
                                       within 0.4 %. The held output never sees the bias of a
                                       fast edge into a light load, whose output moves while
                                       its input still ramps: with the measured values INVx1
                                       missed the grid's fastest slew into its lightest load
                                       by 1.38 of the bound (fall slew +2.75 %), in
                                       `characterise --jobs 2` of a47ea1f. The library now
                                       holds each Miller capacitance fitted to the vectors
                                       beside the output capacitance (O13), from the measured
                                       one as the start (INVx1 0.158 and 0.170 fF against
                                       0.196 and 0.197 fF), and INVx1's worst is 0.32 in the
                                       same run of the working tree after a47ea1f.
O12 charges not reciprocal   high      Built. In a two-stage model the output's pull back on   `ccsn/fit.rs::a_two_stage_fit_finds_the_internal_node_and_the_feedback_that_made_its_vectors`,
                                       the internal node is fitted beside the internal node's  reports/ccsn-proof.md
                                       capacitance. With it equal to the last stage's Miller
                                       capacitance (1.6 fF) BUFx8's slew came out 9 to 16 %
                                       slow at the proof point, in a trial characterisation
                                       of the working tree before 1d08b67. Fitted (about 1.0
                                       fF) its worst is 0.91 of the bound in the .ci/run of
                                       9ea88ca. The output's own capacitance may then come
                                       out a little negative, its sum with the Miller
                                       capacitance staying positive.
O13 stacks outrun the model  high      Partly built. A stacked block's internal nodes join     the `ccsn:` rows of signoff/pending, reports/ccsn-proof.md,
                                       the output or leave it along the edge, so the output's  `ccsn/drive.rs::an_output_capacitance_that_falls_along_the_edge_is_integrated_as_charge`,
                                       own capacitance is fitted at the edge's start and at    `dcalc/network.rs::an_output_capacitance_that_changes_along_the_edge_meets_the_lumped_drive_and_the_hand_figure`,
                                       its end, straight in between, with the Miller           `ccsn/fit.rs::residuals_are_the_delay_over_the_delay_and_the_slew_over_the_span`
                                       capacitances (O11), to vectors that include the grid's
                                       fastest slew into two light loads beside the proof's
                                       short-wire corners, each vector's delay and slew
                                       errors over its own. With the capacitance the same
                                       along the edge and the measured Miller capacitances,
                                       no group passed the proof once it gained those corners
                                       (worst 25.98, XOR2xp5 B with A low); now 18 of the 26
                                       do, in `characterise --jobs 2` of the working tree
                                       after a47ea1f. The errors at all five levels over each
                                       vector's span passed 14, and in seconds 0, the slow
                                       vectors ruling the fit (up to 8.6 at the fastest
                                       corner). Eight groups still miss and are written
                                       without CCS noise groups: XOR2xp5's two-stage groups
                                       (1.46 and 2.71 under the RC tail), whose switching pin
                                       also gates the last stage, XOR2xp5 B with A high
                                       (1.02) and five MAJIxp5 groups (1.06 to 1.50), whose
                                       pins switch two to four transistors beside hanging
                                       stack nodes.
O14 Thevenin for left-out    high      Built. A group whose CCS noise model the proof left     reports/stage-proof.md (the table by driver),
                                       out (O13) is driven by its held output's current        `dcalc_second_simulation.rs`, the current-source and Thevenin cases
                                       source of the holding curves, and only an arc with
                                       neither, as in the kit's shipped Liberty, by the
                                       Thevenin driver. With the Thevenin driver on those 13
                                       groups, 22 pins missed, up to 2.00 in slew (p026,
                                       NAND2xp5 A at a 6 ps input into 92.8 µm, its
                                       driver-pin delay 30 % short), in a run of the working
                                       tree before 9a3dd9f. The current source holds them to
                                       0.61 in delay and 1.00 (0.998 at p104) in slew.
O15 tail steps too long      medium    Built. The CCS noise driver's tail after the input's    `dcalc/network.rs::the_tail_blocks_grow_and_span_the_tail_in_the_steps_given`,
                                       edge takes its steps in blocks of 250 that grow from    `[[spec]] stage_step_ratio`, reports/stage-proof.md (Steps)
                                       the edge's own step. With equal steps, AOI22xp5 A1 at
                                       a 5.4 ps input into a lumped RC moved its 6.9 ps
                                       driver-pin delay by 0.32 % at four times the steps
                                       (p050, in a run of the working tree before 9a3dd9f),
                                       because the pin behind its small capacitance settles
                                       within the first long step. With the blocks no figure
                                       of the six cells' points moves by more than 0.003 %.
O16 calculator in its tree   medium    Built. Run from a folder outside its checkout, `delay`  `gcd_outside.rs::the_gcd_net_times_from_an_empty_folder_with_the_kits_liberty_beside_ours`,
                                       stopped on `git rev-parse`, read its default Liberty    `gcd_outside.rs::of_ours_and_the_kits_the_first_listed_serves_a_cell_both_define`,
                                       relative to the working folder, and refused a cell      `liberty_model.rs::of_two_files_holding_a_cell_the_first_read_serves_it`
                                       that both our Liberty and the kit's define. The commit
                                       is now fixed at build time, the default Liberty is the
                                       source tree's, and the first file that defines a cell
                                       serves it, as OpenSTA links. The flow's gcd net
                                       `_054_` (INVx1 into HAxp5) times at 12.80 ps rising
                                       and 11.70 ps falling at a 20 ps input from an empty
                                       folder (tests/gcd_outside.rs at 5804579).
O17 a slow tail, no model    high      Built with O13. path15 ended 7.6 % late (1.51 of its    reports/path-proof.md, `[[spec]] path_delay_ratio`
                                       bound): its AOI22xp5 B1 stage had no CCS noise model
                                       and took the equivalent ramp of a 133.5 µm lumped-RC
                                       M2 tail with a 476 ps slew, and was itself 26 % slow
                                       (the .ci/run of 811a18c on a clean clone). The arc now
                                       holds its model, and path15 ends 0.31 % early rising
                                       and 0.76 % early falling; every path edge is gated
                                       again, worst 0.56 (`prove paths` at b0490ad).
O18 `end` in the netlist     low       Built. The path's last cell is named `end`, a Verilog   `path/write.rs::the_end_cell_is_an_escaped_identifier`
                                       keyword, so it is written as an escaped identifier,
                                       which OpenSTA and the SDF read alike.
O19 fallback fights itself   high      Built. In the coupled transient a victim with no CCS    `xtalk/transient.rs::a_held_current_line_is_kicked_and_pulled_back_by_its_curve`,
                                       noise model first blended its start level's holding     reports/coupled-delay-proof.md
                                       curve out as the final level's current came in, which
                                       the release-1 fit never saw, and bus3_rc's quiet delay
                                       came out 6 % slow (a run of the working tree before
                                       13c2eeb). The start curve now holds the line until
                                       the fitted switching starts, and the quiet row is 0.42
                                       of its bound (the .ci/run of 83f9d91).
O20 glitch past threshold    high      Built. Opposite aggressors switching on the settled     `coupled_command.rs::an_opposite_glitch_that_crosses_the_threshold_gives_no_sdf_max_and_keeps_the_tables`,
                                       victim take four of the proof's victims back across     reports/coupled-delay-proof.md, reports/glitch-proof.md
                                       their threshold (bus8 line4 at 7 aggressors and bus5
                                       line2 at 4), so the latest crossing grows with τ
                                       without end. The row then has no bounded delay,
                                       ngspice sees the same, and the SDF refuses that net's
                                       max.
O21 coupled decks too slow   medium    Built. One bus8 deck of 7 copies took 459 s in ngspice  `coupled_deck.rs`, `coupled_proof.rs::a_rows_decks_and_seconds_are_summed_into_its_cost_row_and_the_total`,
                                       at the path deck's 0.5 ps step, and the proof took      `coupled_proof.rs::each_search_stage_reports_its_cost_and_the_largest_move_in_either_order_of_rows`,
                                       6,553 core-seconds with a serial tail (the .ci/run of   reports/coupled-delay-proof.md (cost by row and by round)
                                       83f9d91), against §12's 900. A deck is now one bus
                                       whose copies each run a transient of their own in the
                                       control section, every ladder node set to its line's
                                       starting level, its window three slews of the slowest
                                       switching line past the latest expected crossing, its
                                       longest step 5 ps and its current tolerance 100 pA (no
                                       crossing of 115 copies moved by 5 fs). The grid is one
                                       deck and each round another, and the pool starts the
                                       longest decks first. On a clean cache the proof took
                                       178 decks, 607.5 processor seconds and 611.3
                                       core-seconds, 0.8 s of one deck alone at the end
                                       (e0eff66, load 7.7).
O22 ngspice misses a jump    high      Built. The smallest same delay often sits where the     `coupled_proof.rs::a_round_splits_both_sides_in_thirds_and_a_locked_side_sends_every_copy_to_the_other`,
                                       aggressors' glitch alone carries the receiver across,   `coupled_proof.rs::five_rounds_and_two_more_at_a_jump_find_it_on_bus8s_range_within_60_fs`,
                                       and on one side of that jump the delay rises 1 ps a ps  `[[spec]] coupled_delay_ratio`, reports/coupled-delay-proof.md
                                       of τ, so a search that stops short reports the
                                       distance left as its figure. ngspice's rounds of 4
                                       split each side of the extreme in thirds, but where
                                       the extreme and its neighbour lie on a line of slope 1
                                       (within 1 %) every copy goes to the side of the jump,
                                       in fifths, and two more rounds follow it. Four rows
                                       moved by more than a tenth of their bound against the
                                       search before (bus8 rise same 7 from -35.59 to -37.99
                                       ps, 1.20), each to a more extreme value on the same
                                       slope, where the old fifth round still moved one row
                                       by 3.2 ps (e0eff66). The calculator's own search
                                       follows a jump the same way (O31), and no row is held.
O23 proofs share a folder    medium    Built. signoff starts its benches side by side on one   `pool_folders.rs::two_pools_started_together_keep_their_run_folders_apart`,
                                       build folder, and every ngspice pool ran in             the .ci/run of 83f9d91 (spec 10 of 10)
                                       build/run/wNN, so the stage proof's p162 deck was
                                       overwritten while the coupled proof ran and gave no
                                       measures (the .ci/run of 13c2eeb; alone it passes).
                                       Each pool now has folders of its own below build/run.
                                       The test starts two pools at once on one build folder,
                                       runs a deck in each at the same time, and checks that
                                       their folders differ and each gets its own crossing.
O24 fallback lets go early   high      Built. The held-curve driver let go of the start        `xtalk/transient.rs::the_hold_is_whole_just_short_of_its_first_level_and_gone_just_past_its_second`,
                                       level's hold where its fitted switching starts, so a    `coupled_hold.rs::bus3_rc_line1_keeps_its_quiet_edge_and_its_hold_takes_back_the_kick_of_both_neighbours`
                                       neighbour's kick on a victim with no CCS noise model
                                       carried the line too far: bus3_rc's NAND2xp5 victim
                                       with both BUFx8 neighbours rising gave 2.99 ps where
                                       ngspice gives 12.36 ps at the same τ (the proof at
                                       83f9d91). The start curve now holds in full until the
                                       line's own edge, run alone, has moved 5 % of the
                                       swing, and is gone at 10 %, as a CCS noise driver
                                       holds until its output leaves the rail. The same point
                                       now comes within 2 ps of ngspice, with the NAND2xp5
                                       model taken out of a copy of the library, since the
                                       library now holds it.
O25 short wires unproved     high      Built. The CCS noise proof held each group at one mid-  reports/stage-proof.md (the table by class),
                                       grid slew and load, and the stage proof had no line     reports/ccsn-proof.md, `[[spec]] stage_slew_ratio`
                                       under 5 µm, while a draw of short lines behind fast
                                       inputs timed MAJIxp5 A 5 % fast in slew. The CCS noise
                                       proof now holds each group also at the fastest slew
                                       into the lightest load and into a quarter of the load
                                       grid, both edges, and the stage proof gains 52 points
                                       of 2 to 8 µm of M2 behind 5 to 20 ps inputs, one per
                                       arc and edge (seed 0x53574952). At b0490ad the short
                                       class is worst 0.14 in delay and 0.30 in slew; 18 of
                                       the 26 groups keep their model (O13).
O26 short-line pin slew      medium    Not yet. On the short class the driver pin's slew       reports/stage-proof.md (the table by class)
                                       comes out fast under every driver model, down to -4.31
                                       % (p339, AOI22xp5 B2 rising at a 5.35 ps input into
                                       2.2 µm, against a 14.06 ps slew), so the receiver pins
                                       pass only by the 2 ps floor. The INVx1 receiver's
                                       capacitance on such an edge is the likely share; no
                                       figure gates it yet.
O27 coupled C change lost    medium    Built. The CCS noise driver's output capacitance        `xtalk/transient.rs::one_line_with_no_coupling_meets_the_release_one_network_drive`,
                                       changes along its edge (O13), and release 1 integrated  `xtalk/transient.rs::a_held_ccsn_line_takes_the_capacitance_at_the_end_of_the_edge_that_ends_at_its_rail`
                                       that charge, but the coupled transient kept the
                                       capacitance at its middle value. Its charge's current
                                       now joins the stage's at the driver pin there too, and
                                       a held line takes the value at the end of the edge
                                       that ends at its rail.
O28 netlist reader narrow    high      Built. `delay --sdf` on the flow's gcd netlist stopped  `netlist_cases.rs`, `gcd_outside.rs::the_gcd_sdf_from_an_empty_folder_reads_into_opensta_with_its_arcs_annotated`,
                                       at its line 8, because the reader took one statement a  `gcd_outside.rs::a_garbled_line_of_the_gcd_netlist_stops_the_run_naming_it_and_keeps_the_sdf_there`,
                                       line and no module header over several lines. The       `plan:netlist-hierarchy`, `plan:sdf-port-nets`
                                       reader now tokenises the whole file: headers in either
                                       style, escaped names, buses as bits, selects,
                                       concatenations, sized constants and assign, several
                                       modules. The gcd SDF reads into OpenSTA beside the
                                       kit's Liberty with its arcs annotated. Hierarchy is
                                       not flattened and port nets with parasitics are
                                       refused (their pending rows).
O29 tests ran in debug       medium    Built. `cargo test` in the debug profile took 14.5 min  reports/signoff-tt.md (Budget)
                                       of the .ci/run of 3a62732, most of it the calculator
                                       inside tests that run decks. The tests now run in the
                                       release profile, the delay bench runs its kit-cell
                                       decks once (three times with `--least-of-three`), and
                                       tests/run times every step into the sign-off report's
                                       budget table.
O30 fallback ramp too long   high      Built. Release 1's switching ramp of a held-curve line  `coupled_fallback.rs::the_held_curve_lines_of_bus8_leave_their_rail_with_the_kit_cells`
                                       is fitted to the table's slew into a lumped load (212
                                       and 129 ps rising for bus8's MAJIxp5 and XOR2xp5
                                       lines), which on 200 µm lines moved the driver pin 5 %
                                       of the swing 40 and 29 ps before the kit cell's on the
                                       same ladder. The coupled run now switches the final
                                       curve on over the input's own ramp wherever that is
                                       shorter, placed so that the driver pin crosses its
                                       threshold when it does on the fit, and the hold
                                       follows that edge. Both lines' 5 % and 10 % points lie
                                       within 10 ps of ngspice's (ebe9f79).
O31 calculator stops short   high      Built. The calculator's search bisected the wider side  `xtalk/search.rs::every_round_goes_to_a_jump_once_the_slope_shows_it_and_the_jump_rounds_follow_it`,
                                       of its extreme, and at a jump (O22) it stopped 6 to 9   `xtalk/search.rs::a_slope_just_inside_one_percent_of_one_is_a_jump_and_just_past_it_is_not`
                                       ps short on bus8's line4 at 7 aggressors. Where the
                                       extreme and its neighbour lie on a line of slope 1
                                       each bisection now goes to the other side, and up to
                                       four more rounds follow the jump, by the rule
                                       ngspice's search takes. The rows give -37.95 ps rising
                                       against ngspice's -37.99 ps and -164.34 ps falling
                                       against -166.21 ps (the calculator at e984bfb against
                                       the proof at e0eff66).
O32 receiver of two caps     medium    Not yet. At the same-7 jump the XOR2xp5 B receiver's    reports/coupled-delay-proof.md
                                       input dwells within 5 mV of its threshold for about 50
                                       ps while its output switches, and in ngspice the pin
                                       hands back 0.039 fC, holding the plateau up. The
                                       calculator's receiver is two capacitances split at the
                                       threshold (1.061 fF, then 0.680 fF) and gives no
                                       charge back, which puts the jump 4 to 6 ps late where
                                       every aggressor is forced to ngspice's waveform
                                       (ebe9f79). A receiver model with charge in its input
                                       voltage and its output's state would take it.
O33 ngspice glitch search    medium    Reported, not yet closed. ngspice's own search moves    reports/glitch-proof.md
                                       every aggressor but the nearest by one common offset,
                                       where the calculator's passes move each one. At the
                                       calculator's offsets ngspice gives up to 1.65 mV more
                                       than its own largest (bus8 line4 dip with 7), so where
                                       ours is the higher figure the error reads that much
                                       larger. The report gives both figures (5f2e958).
O34 glitch peak reading      low       Not yet. ngspice's peak is read at its own time points  `glitch_proof.rs`, reports/glitch-proof.md
                                       against the ideal rail, while the calculator's is
                                       interpolated through its top three samples, and the
                                       end of a copy's window takes a pin back within half
                                       its peak plus 14 mV, looser than the coupled deck's
                                       settling check. The gap has not been measured. The
                                       200-deck limit is checked after the decks have run,
                                       and bounded widenings keep a run under about 82.
O35 stage gate small nets    medium    Not yet. The stage proof's lines are short: of its      `dcalc/reduced.rs::a_long_line_reduces_below_its_interior_and_meets_the_whole_network_with_its_receiver_switching`,
                                       pins 182 have no interior and 272 run whole because a   reports/stage-proof.md
                                       second order would span the interior, so one pin
                                       (p131, 8 columns for 9 interior nodes) is truly
                                       reduced and `stage_reduced_ratio` mostly gates the
                                       controlled step. Truncation with the receiver switch
                                       is shown on a 40-section line in a unit test and runs
                                       on 14 of bus8's 16 edges (53d8433); a proof class of
                                       long lines would gate it.
O36 ramp fit by sample       medium    Not yet. The equivalent ramp handed on (R14) is an      `plan:equivalent-ramp-by-delay`, reports/path-proof.md
                                       unweighted least-squares fit over the waveform's
                                       samples, so it moves with their spacing: a fit
                                       weighted by time moved path11's s2:C ramp from 96.6 to
                                       110.5 ps. The reduced run reads its waveform at
                                       `--exact`'s step times to keep the fit where it was
                                       (53d8433); `plan:equivalent-ramp-by-delay` replaces
                                       the fit.
O37 energy window short      high      Built. The supply's closing current was taken as        `supply_settle.rs`, `[[spec]] energy_factor`,
                                       standing where BUFx8 still drew, 1.60 times low         reports/energy-proof.md
                                       (04a7cfd). Energy now comes from windows doubled
                                       until the supply settles.
===========================  ========  ======================================================  ==================================================================
