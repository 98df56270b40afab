===================
Design review table
===================

This is the project's one table of review findings, covering R1 … R20 of "rumble-couple: design review of
the architecture" and cases 1 to 3 of the second plan review. Each row gives the failing case with its
figure, the fix as built or the reason there is none yet, and what covers the finding now (a test, a run, or
the row of ``signoff/pending`` that will). The R figures are the review's own estimates, and the case figures
come from the decks in ``tests/cases/review2/`` (``ngspice -b tests/cases/review2/caseN_*.sp``), whose README
tells each case at length.

Severity is rated by what a timing engineer would lose. **High** means wrong sign-off numbers,
**medium** a gap in a budget or in what a check can catch, and **low** a detour that costs nothing in the
figures. Rows O1 to O8 are findings of the project's own runs.

.. list-table::
   :header-rows: 1
   :widths: 13 30 7 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 modes set on the inputs
     - With an INVx1 victim between BUFx8 aggressors and equal input edges, the lines switch opposite under
       the even-mode factor, so Δd takes the wrong sign.
     - high
     - Not built. Modes and glitch polarity will be defined on line transitions, with input edges from
       ``timing_sense`` and side state.
     - ``plan:xtalk-modes``, ``plan:xtalk-glitch``
   * - R2 the driver arc's side state
     - AOI22xp5 A1→Y rise is 97.8 or 126.3 ps (5 ps, 46 fF) by side state, and OpenSTA leaves a ``COND``
       without ``sdf_cond`` unannotated (Warning 191).
     - high
     - Built. The arcs come from the Boolean difference of each cell's ``function``
       (``liberty::function``), one ``timing ()`` group a side state with ``when`` and its ``sdf_cond``, and
       the decks tie the side inputs exactly as ``when`` states. The bus description and nets file name each
       driver's side state, the netlist ties it, the calculator looks the arc up by its ``when``, and the
       SDF wraps each ``IOPATH`` in the matching ``COND``, which OpenSTA annotates with no warning.
     - ``tests/arcs_from_function.rs`` (AOI22 A1's three side states and XOR2's two senses against truth
       tables written out by hand, one ``when``/``sdf_cond`` pair a cell), signoff's arcs check at each side
       state, ``tests/sdf_opensta.rs`` (``conditional_cells_are_annotated_but_for_dead_arcs_and_add_up``)
   * - R3 alignment sweep misses the worst
     - An INVx1 victim (~200 ps edge) against BUFx8 (~33 ps) has its worst offset at ~60 ps, outside
       ±(input slews) and between 23 ps steps, and ngspice run at the same τ missed it too.
     - high
     - Not built. τ between driver-pin crossings, refined by counted bisection, with ngspice at the worst τ
       and one step either side.
     - ``plan:xtalk-delta-delay``, ``plan:prove-coupled-delay``
   * - R4 middle-track test could not fail
     - The 5-line bus reversed is the same input, and adjacent-only coupling ties lines 2 to 4 (the thesis's
       table 9 has C13 ≈ 35 fF against C12 ≈ 408 fF).
     - medium
     - Partly built. The field solver gives the full matrix. On the thesis's table 5 section it gives
       C13/C12 = 0.0865 and C14/C12 = 0.0374 against the thesis's 0.0869 and 0.0376, and on the 5-line M2
       bus at minimum pitch the middle line couples to its second neighbours. The worst-victim search with
       nets listed middle-first and middle-last, and the asymmetric bus, are not built.
     - ``tests/wire_solver.rs``, ``tests/bus_opensta.rs`` (bus5), ``reports/wire-fit.md``.
       Pending ``plan:prove-worst-victim``
   * - R5 sign of the thesis's equation 3-2
     - The printed form is negative for every t > 0, so it fails a correct solver, and a magnitude check
       cannot see a swapped sense.
     - medium
     - Not built. A signed check of the bump at one time and of its peak against equation 3-3 (412.5 mV at
       3.3 V, 1 pF, 0.5 pF).
     - ``plan:network-closed-forms``
   * - R6 lumped C and NaN in a worst-of
     - Lumped C makes the π model 0/0, ``fold(0.0, f64::max)`` over [0.3, NaN, 0.8] gives 0.8, and a SPEF
       with no ``*RES`` timed 10.00 fF instead of 10.62.
     - high
     - Partly built. A non-finite or out-of-range characterisation measure is an error naming its deck, the
       refiner refuses non-finite values and the reference check fails on one. A lumped-C line joins its
       pins by 0 Ω ``*RES`` and the SPEF reader merges 0 Ω nodes. The π of a lumped C is (y1, 0, 0) and its
       Ceff is y1. The lumped-C stage case against ngspice is the stage proof's.
     - ``characterise::tests`` (``an_unsettled_output_or_a_double_crossing_fails``,
       ``pin_capacitance_has_one_sign_for_both_edges``, ``leakage_needs_the_output_at_its_level``),
       ``refine::tests::garbled_values_fail``, ``stimulus::tests::the_reference_agreement_is_two_per_mille``,
       ``tests/bus_lines.rs`` (``a_two_line_lumped_c_bus_reads_back_with_a_connected_receiver``),
       ``tests/net_moments.rs``, ``tests/dcalc_ceff.rs`` (``ceff_of_a_lumped_load_is_the_load``).
       Pending ``plan:prove-stage``
   * - R7 Δd from the quiet delay
     - On a 3-line bus of 50 µm the delay is 33.9 ps grounded and 29.1 ps with neighbours held by 1.7 kΩ,
       yet quiet Δd is 0 − 0 in both tools.
     - medium
     - Not built. Δd from the release-1 delay with couplings grounded, with quiet, same and opposite delays
       each proved.
     - ``plan:xtalk-delta-delay``, ``plan:prove-coupled-delay``
   * - R8 worst-case functions past their range
     - The middle glitch for 3 … 8 lines spans 5.5 mV and is not monotone, so "lines allowed for 441 mV"
       returns 4 to 8. At driver ratio 1 the glitch is already 47 % of VDD.
     - high
     - Not built. Range checks answer "none" or "any", and an inverse is taken only where the function is
       monotone with steps above twice its proven error. The field solver that gives the non-adjacent
       terms is built (R4).
     - ``plan:xtalk-worst-case-functions``
   * - R9 screen decides inside its error
     - On a 2-line bus a 213.8 mV glitch is 3.8 mV over 30 % of VDD, a calculator within 20 mV can print
       195 mV, and a NaN drops the net.
     - high
     - Not built. Bands "over", "within error" and "clear", and a non-finite or unconverged figure is an
       error.
     - ``plan:xtalk-screen``
   * - R10 worst-victim near-ties
     - On 5 lines the middle's 443.1 mV is within the 20 mV proof of the 439.7 mV on lines 2 and 4. A
       mirror-symmetric bus reversed changes nothing.
     - medium
     - Not built. Every line within the proven glitch error is reported, and the order test uses an
       asymmetric bus.
     - ``plan:xtalk-worst-victim``, ``plan:prove-worst-victim``
   * - R11 no time budget for the proofs
     - 2,352 coupled decks at 1 to 7 s each take 20 to 86 minutes on 2 cores, on top of the
       characterisation.
     - medium
     - Partly built. Every stage of the characterisation counts its decks, runs and core-seconds. The stage
       proof runs a fixed list of 312 points (6 per arc and edge, fixed seed) and reports its decks and
       core-seconds. The coupled samples (≤ 400 decks) come with the coupled proofs.
     - ``build/lib/tt/characterise.json`` of ``rumble-couple characterise``, totals in
       ``reports/signoff-tt.md``. Pending ``plan:prove-coupled-delay`` and the other ``plan:prove-*`` rows
   * - R12 the 5 %/2 ps spent twice
     - INVx1 ``cell_fall`` between 7 × 7 points is 3.0 % (2.07 ps) off bilinear. BUFx8 into 100 µm of M2
       slews 26.8 and 30.2 ps in ngspice, while loads that match its delay give table slews of 15 ps or less.
     - high
     - Interpolation share built (``src/characterise/refine.rs``). ngspice runs at 24 cell middles per arc
       and edge (fixed seed) against bilinear, with bound max(1 %, 0.05 ps). A middle that misses adds a
       point on the axis that bends, for at most 2 rounds. The calculator reads its figures from waveforms
       at the receiver pins, never from a table at one Ceff (``src/dcalc/``). Its network share is shown
       against ngspice with the same driver and network on bus5 (within 0.01 % in delay and slew). The
       stage proof over 312 unseen points gives medians of 0.41 % in delay and 0.51 % in slew and worst
       ratios of 0.99 in delay and 1.92 in slew against the 5 %/2 ps bound (``reports/stage-proof.md``).
     - ``refine::tests`` (``a_bend_gains_points_there_and_nowhere_else``,
       ``a_middle_just_over_the_bound_gains_a_point_and_one_just_under_does_not``), the run
       ``rumble-couple characterise`` into ``build/lib/tt/between.csv``,
       ``tests/dcalc_second_simulation.rs``. Pending ``plan:prove-stage``
   * - R13 the 20 mV glitch budget not split
     - On a 3-line M2 bus of 15 µm ngspice gives 270.6 mV and ramp-and-Rd aggressors 261 to 284 mV (up to
       13 mV off).
     - medium
     - Not built. Shares of 8, 6, 3 and 3 mV, each shown against ngspice at one point, and aggressors fitted
       on the coupled load.
     - ``plan:xtalk-drivers``, ``plan:prove-error-terms``
   * - R14 timed paths not proved
     - On INVx1 → 100 µm M2 → INVx1 the receiver takes 46.9 ps in ngspice and 50.2 ps under a straight ramp
       of the far-end slew (+7 % a stage).
     - high
     - Partly built. The calculator hands on the least-squares ramp through the receiver's threshold
       crossing, fitted between the slew thresholds, beside the 10–90 % slew. The path proof of 3 to 5
       stages is not built.
     - ``src/dcalc/mod.rs`` (``equivalent_ramp``). Pending ``plan:prove-paths``
   * - R15 the calculator's one-second budget
     - One 8-line bus is ~4,800 transients at 1.2 to 5.8 ms each, which is 6 to 28 s.
     - medium
     - Partly built. The budget is ≤ 30 s on one core and ≥ 1,000 × faster than ngspice on the same nets.
       Release 1 (couplings grounded, both edges of every net of bus8) is measured by
       ``cargo bench --bench delay_bus8``, beside ngspice running the kit's cells in the stage proof's
       decks and OpenSTA's arnoldi and dmp_ceff_elmore on the same Liberty and SPEF. The coupled modes
       that make up most of the 4,800 transients are not built.
     - ``reports/delay-speed.md``, ``plan:calc-budget``
   * - R16 grid narrower than the loads and slews
     - BUFx8 loads started at 5.76 fF, above a 28 µm net into one INVx1 pin, and a 200 µm line gives
       618 ps (NAND2xp5) at the receiver, past the last slew of 320 ps.
     - high
     - Built (``src/characterise/grid.rs``). Slews 5 … 640 ps on a √2 lattice. Loads on 0.72 fF × 2^(k/2)
       from 0.2546 fF to 200 µm of M2 in odd mode (Cg + 4 Cc of "Metal 2 OVER 1") or the kit's top load.
       ``max_capacitance`` and ``max_transition`` come from the grid's ends. The calculator refuses a slew
       or Ceff outside a table's index range (see O6 for slews past 640 ps).
     - ``grid::tests`` (``the_load_grid_holds_the_kit_index``, ``lattice_ends_just_past_a_point``,
       ``floor_against_the_pins``, ``envelope_from_the_rules``), and ``check_floor`` on every
       characterisation run
   * - R17 relative bound at a zero crossing
     - AOI22xp5 B1 rise is −0.81 ps at 320 ps and 0.36 fF, and after three rounds it still misses by 3.5 %
       (0.045 ps), so the whole cell would have left the library.
     - medium
     - Built (``src/characterise/refine.rs``). The bound is max(1 % of ngspice's value, 0.05 ps). An arc that
       still misses is left out alone, with its error in ``build/lib/tt/characterise.json``.
     - ``refine::tests`` (``a_value_near_zero_is_held_to_the_floor``, ``the_round_limit_is_a_count``). The
       AOI22xp5 arc waits for ``rumble_couple:liberty:AOI22xp5_ASAP7_75t_SL/tt/present``
   * - R18 timestep set from the edges
     - For INVx1 fall at 320 ps and 46.08 fF a tmax equal to the ramp gives −1.5 % delay and +2.2 % slew,
       and tmax 80 ps and 400 ps come out identical.
     - high
     - Built (``src/characterise/stimulus.rs``). tmax is a fiftieth of the faster of ramp and output edge, a
       deck whose output shows its step too long is rerun once, and the window ends three output
       transitions after the edge. The fast and slow corner of every arc and edge is rerun at 0.05 ps and
       must agree within 0.2 %.
     - ``stimulus::tests`` (``the_step_is_a_fiftieth_of_the_faster_edge``,
       ``a_deck_with_no_edge_to_tie_to_fails``, ``a_step_longer_than_the_measured_output_allows_is_caught``,
       ``the_reference_agreement_is_two_per_mille``), ``characterise::tests::a_rerun_takes_a_step_its_output_allows``,
       the "reference step" stage of ``rumble-couple characterise`` into ``build/lib/tt/timestep.csv``, and
       ``tests/timestep_corners.rs`` at BUFx8's two mixed corners
   * - R19 the budget did not close
     - Refining from 7 × 7 takes about 14,500 runs, 36 minutes on 2 cores against 15, and the budget rows
       summed to 52.75 minutes against 50.
     - medium
     - Built, and still over. The √2 grid gains points only where a middle misses, and the window is the
       short one of R18. Over the wider range of R16 the six cells take 4006.6 core-seconds from an empty
       cache, about 33 minutes on 2 cores against 15 (``.ci/run`` on a clean clone of 76fa3a8; see O1).
     - ``reports/characterisation-budget.md``, ``reports/signoff-tt.md`` (Characterisation, from an empty
       cache). ``plan:characterise-budget``
   * - R20 current-source driver without its internal node
     - BUFx8 rise at 20 ps and 23.04 fF is 38.9 ps in ngspice and 14.7 ps from a DC-sweep model, −24 ps
       against a 2 ps bound.
     - high
     - Partly built. The stage proof showed the Thevenin driver missing (worst slew ratio 2.37 on
       lumped-RC and distributed lines behind fast inputs). The driver is now the held output's DC current
       from the Liberty's ``steady_state_current_low``/``_high``, switched on by a ramp fitted to the tables
       at Ceff, and with the CCS receiver model the proof's worst slew ratio is 1.92. The internal node of
       BUFx8 and XOR2 is not a state yet, and BUFx8 into resistive lines is the class that still misses
       (driver-pin slew 11 to 39 % slow).
     - ``tests/stage_shares.rs`` (p262: 710.0 ps against ngspice's 711.7, the Thevenin driver 795.9),
       ``tests/dcalc_second_simulation.rs``, ``reports/stage-proof.md``. ``plan:calc-current-source-driver``,
       ``plan:prove-stage``
   * - Case 1 worst delay proved only at the calculator's τ
     - A stand-in 20 mV low peaks at 1.475T and reads 3.7 % from the true circuit at its τ, while the true
       worst is 1.611T (SDF max 8.5 % short).
     - high
     - Not built. ngspice sweeps τ on its own by count, and the calculator's largest delay is held to 5 % or
       2 ps of ngspice's largest.
     - Held by ``case1_worst_tau.sp``. ``plan:review2-case1``, ``plan:xtalk-delta-delay``,
       ``plan:prove-coupled-delay``
   * - Case 2 glitch screen without alignment
     - Two bumps of ~120 mV sum to 135.9 mV with the inputs together (clear) and to 240.1 mV with aggressor
       2 switching 40 ps earlier, over the 210 mV limit.
     - high
     - Not built. The glitch is the largest summed peak over the relative switching times, proved on a bus of
       unequal drivers against ngspice's own alignment sweep.
     - Held by ``case2_glitch_alignment.sp``. ``plan:review2-case2``, ``plan:xtalk-glitch``,
       ``plan:prove-glitch``
   * - Case 3 SDF min not searched
     - The same-direction delay is 16.2 ps switching together and 11.1 ps at its smallest (τ = 10 ps), so
       SDF min is 5.1 ps too long.
     - high
     - Not built. The calculator searches τ for the smallest last-crossing delay, held to 5 % or 2 ps of
       ngspice's own τ sweep.
     - Held by ``case3_sdf_min.sp``. ``plan:review2-case3``, ``plan:xtalk-sdf-min-max``,
       ``plan:prove-coupled-delay``
   * - O1 the step tied to a fast input ramp
     - At BUFx8's 5 ps input into 368.6 fF the step is 0.125 ps over a 2 ns window, 3.9 core-seconds a
       deck. A step tied to the 446 ps output edge alone runs in 0.11 s and is within 0.04 % of the 0.05 ps
       reference. Over INVx1 and BUFx8 the input ramp's half of the rule costs 40 % of the core-seconds
       (350.6 against 212.1, ``reports/characterisation-budget.md``).
     - medium
     - None. The rule of R18 stands as planned, and the figures are kept for a change of the plan.
     - ``tests/timestep_corners.rs``, ``reports/characterisation-budget.md``, ``plan:characterise-budget``
   * - O2 ABC refuses a library of two functions
     - ``yosys-abc`` does not read a Liberty of fewer than three cell functions, so ``abc -liberty`` cannot
       map onto INVx1 and BUFx8 alone.
     - low
     - ``sta/map.tcl`` asks ABC first and, where it refuses, maps gate for gate with Yosys ``cellmatch``.
       With the six cells ABC maps the 4-bit adder (``tests/cases/map/adder4.v``); a cut-down library of
       INVx1 and BUFx8 still takes the ``cellmatch`` path.
     - ``tests/yosys_map.rs`` (``the_committed_library_maps_the_adder_with_abc``,
       ``a_library_of_two_functions_falls_back_to_cellmatch``), ``tests/run``
   * - O3 a singular matrix on the way to the operating point
     - NAND2xp5 with both inputs high stops the plain Newton start of the operating point on a singular
       matrix (``xdut.n_b_3``), and AOI22xp5 (A1 falling, A2 high) meets one inside gmin stepping
       (``xdut.n_m6_g``). ngspice then finds the operating point, and the delays equal those of a start with
       gmin stepping to the printed digit.
     - low
     - Every deck starts the operating point with gmin stepping (``noopiter``), and a singular matrix inside
       a gmin or source stepping that ngspice reports completed does not void the run. One anywhere else,
       or in a stepping that never completes, still does.
     - ``spice::meas::tests::a_singular_matrix_counts_only_inside_a_completed_stepping``
   * - O4 ngspice stops at one particular step
     - In the first six-cell run, 9 of 1,248 middles failed with "Timestep too small" just before the input
       ramp's start at 10 ps, all at 6.035 ps slew and a step of 0.150875 ps. The same decks run at 0.1509,
       0.1508 or 0.150 ps.
     - low
     - A delay deck that fails this way runs again once at a step 1 % shorter, which the step rule allows.
       Any other failure, or a second one, stops the characterisation. The cache keeps the failure, so the
       second characterisation of ``tests/run`` goes straight to the shorter step and makes no ngspice run.
     - ``tests/timestep_too_small.rs`` (the AOI22xp5 deck at both steps)
   * - O5 the kit's OpenRCX rows are not smooth
     - Per side, ground plus coupling must fall as the neighbour moves away. In ``Metal 2 OVER 1`` it rises
       by 17.2 % at 0.081 µm, and in ``Metal 3 OVER 2`` by 11.5 % at 0.144 µm and 16.5 % at 0.216 µm. On M3
       the rule's ground share also jumps from 47.1 to 68.0 aF/µm between 0.036 and 0.045 µm. One uniform
       dielectric cannot follow these steps, and they hold the fit's worst residuals (−17.1 % at 0.081 µm
       on M2, +16.3 % in Cg at 0.036 µm on M3).
     - low
     - None. The fit keeps every row and reports each residual, so the rules' own scatter stays in view.
     - ``reports/wire-fit.md``, ``tests/wire_kit.rs``
   * - O6 receiver slews past the grid
     - On bus8 (200 µm of M3 at minimum spacing) the calculator gives receiver slews up to 1097 ps
       (MAJIxp5 driving 47.6 fF, rise), past the 640 ps top of the slew grid. A stage driven from such a pin
       cannot be timed, because the calculator refuses a slew outside the table.
     - medium
     - None yet. The grid's slew range must reach the slowest receiver slew of the weakest driver on the
       longest line, and the characterisation budget (R19) grows with it.
     - ``build/reports/delay-bus8.txt`` of ``tests/run``, ``plan:grid-slew-envelope``
   * - O7 OpenSTA's two-pole calculator on a lumped-C line
     - OpenSTA 3.1's ``dmp_ceff_two_pole`` builds its second pole from the Elmore delay, which is 0 on a
       lumped-C line joined by 0 Ω, and reports an arrival of ``-INF`` at the receiver.
     - low
     - None in OpenSTA. The stage proof's side-by-side leaves that calculator out on the lumped-C points and
       says so under its table.
     - ``tests/prove_opensta.rs`` (the failing case kept as an ignored listed miss),
       ``plan:opensta-two-pole-lumped-c``
   * - O8 one pin capacitance for the whole edge
     - At p168 of the stage proof (AOI22xp5 B2 falling at 203 ps into 5.9 µm of M3, two INVx1 receivers)
       ngspice gives 29.37 ps with the receivers and 31.80 ps with capacitors of their Liberty pin
       capacitance, 0.615 fF. Before its threshold INVx1's input draws 0.473 fF, after it about 0.76 fF,
       and on a short line the receivers are half of the load.
     - medium
     - The Liberty carries CCS ``receiver_capacitance`` per input pin and edge by slew (to 1810 ps, past
       the delay grid), and the calculator loads each receiver with the first value until its threshold and
       the second after it. ngspice with 0.473 fF capacitors gives 29.36 ps.
     - ``tests/stage_shares.rs`` (p168), ``tests/receiver_capacitance.rs``, ``reports/stage-proof.md``
