# rumble-couple

A delay calculator with a crosstalk noise screen for coupled buses on ASAP7, in Rust, whose every figure is
proved against ngspice. It characterises the kit's cells with ngspice into its own Liberty, writes bus nets as
SPEF from its own field solver, computes Ceff, stage delay and slew with couplings grounded, and writes SDF
that OpenSTA reads. On a coupled bus it computes delays and delta delays over the aggressors' modes and
offsets, and glitches on a held victim with the aggressors aligned; the noise screen of a whole design is still
to come. The plan is
"rumble-couple: architecture", and the method is the Durham thesis "Characterisation of crosstalk defects in
submicron CMOS VLSI interconnects".

## What is built

- `rumble-couple characterise`: the six cells of the plan at tt (INVx1_ASAP7_75t_R, BUFx8_ASAP7_75t_R,
  NAND2xp5_ASAP7_75t_L, AOI22xp5_ASAP7_75t_SL, XOR2xp5_ASAP7_75t_SL, MAJIxp5_ASAP7_75t_R), from the kit's
  `.sp` netlists (with their `PM_` parasitic parts), 7nm_TT.pm and the BSIM-CMG osdi, into
  `build/lib/tt/rumble_couple_tt.lib`. The timing groups come from the Boolean difference of each cell's
  `function`: one group for every state of the other inputs in which an input alone toggles the output, with
  `when`, the matching `sdf_cond` and its `timing_sense` (26 groups, XOR2 with one positive and one negative
  group per input). The side inputs are tied in every deck exactly as `when` states. The delay and slew tables
  (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) span the range the calculator will meet.
  Slews go in √2 steps from 5 to 640 ps and then double to 2,560 ps, past the slowest ramp that bus8's 200 µm
  of M3 hands on. Loads go in √2 steps from 0.18 fF (under half the smallest input pin) to the longest bus
  line in odd mode (200 µm of the heavier of M2 and M3, from the kit's OpenRCX patterns) or the kit's own top
  load for the drive. Energy tables take every other point, from the supply current of the same delay decks:
  the supply's charge from the ramp's start, less the closing current over the window, and the load's C V² off
  a rise. A deck's energy counts only where the supply has settled in its window, that is where the second
  half of the time after the ramp holds under 1 % of the edge's internal charge (or 0.1 aC) beyond the closing
  current. Elsewhere the deck runs again with that time doubled, at most six times. BUFx8 at 40 ps into 0.18
  fF still draws current three output transitions after its edge: cut there its rise gives 0.98 fJ, and
  settled 108 ps after the ramp 1.31 fJ, as the energy proof's own deck does (tests/supply_settle.rs). Pin
  capacitances, the CCS `receiver_capacitance` of every input pin (the capacitance before and after its
  threshold, at every slew of the grid), the holding curves `steady_state_current_low`/`_high` of every timing
  group (DC sweeps of the held output on an `iv_lut_template`), leakage of every input state,
  `cell_leakage_power`, `area` from the kit LEF, `max_capacitance` and `max_transition` from the grid's ends
  complete each cell. Each timing group also carries Liberty's CCS noise model where that model passes its
  proof (below). The header's units, thresholds, derate, `nom_*`, operating conditions and voltage map are
  read from the kit's shipped tt NLDM Liberty and written unchanged; no table value comes from a shipped
  library.
- Each deck's largest timestep is a fiftieth of its expected output edge, and its window ends three output
  transitions after the edge, both taken from a neighbouring point already run. The input ramp's corners are
  breakpoints of its PWL source, so ngspice steps through a fast ramp finely by itself. For each cell and
  output edge, three grid corners are run again at a 0.05 ps step (the fastest input into the lightest
  load, the slowest into the heaviest, and the fastest into the heaviest, where the step is coarsest against
  the ramp) and must agree within 0.2 %.
- The capacitance and receiver decks run until the input current has settled. Each window starts as the
  delay deck's and doubles, at most six times, until the charge of the second half of the time after the
  ramp, beyond the pin's standing current, is under 0.1 % of the whole. BUFx8's A needs about 160 ps after
  its ramp (tests/input_settle.rs), longer than the delay deck's window at that point.
- Between the grid points, ngspice runs at 24 cell middles per arc and edge (fixed seed) and the tables'
  bilinear interpolation must agree within 1 % or 0.05 ps. A cell that misses gains a point on the axis that
  bends, judged at its edge middles against the middle's own bound, or on both axes where only their sum
  misses, for at most three rounds (two left fall delays near their zero crossing at slow inputs off; review
  table O10). An arc that still misses leaves the library (its cell stays) and must stand
  on signoff/pending by its key (`arc:CELL/PIN-OUT`, with `/SIDE=LEVEL,…` for a side state), which
  `tests/run` checks.
- The CCS noise model: each timing group's chain of channel-connected blocks comes from the kit netlist (nets
  joined through the `PM_` parts, blocks by their channels, each block's function at switch level), so that
  INVx1, NAND2xp5, AOI22xp5 and MAJIxp5 have one stage, BUFx8 two, and XOR2xp5 two with the other input low and
  one with it high. Every stage gets a `dc_current` table over its input and output voltage, −VDD/2 to
  3VDD/2 in VDD/20 steps, from one nested `.dc` sweep of a copy of the cell (decks/dc_current.sp).
  `output_voltage_rise`/`_fall` vectors (10, 30, 50, 70 and 90 % of the supply) come from the whole cell at
  two slews and two loads a quarter and three quarters along its grid, at the fastest slew into the second
  lightest load and the load below the quarter point, and for a first stage at every grid slew
  (decks/ccsn_edge.sp). The stage's own output capacitance, at the start and at the end of the edge and
  straight in between, and a two-stage arc's internal-node capacitance and the output's pull back on that
  node, have no Liberty attribute; src/ccsn/ fits them to the vectors, each vector's delay and slew errors
  over its own, and integrates the stages (trapezoidal, Newton at both nodes). A reader keeps the fits beside
  the Liberty in NAME.lib.fit under a hash of the Liberty's text and of the build, so that later runs read them
  (`delay` on bus8 took 0.72 s before and 0.19 s with the file, least of 5 on one core at ad706fe); a file
  that does not match is never read, and where the folder cannot be written the run fits in its own
  process. The capacitance changes along the edge because a stacked block's internal nodes join the output
  or leave it as the edge goes.
  `miller_cap_rise`/`_fall` start as the charge that an input ramp pushes into the output held at its final
  rail, beyond the stage's DC current (decks/miller.sp), and the library holds them fitted to the vectors
  beside the capacitances above: a fast edge into a light load moves its output while the input still ramps,
  a bias the held output never sees. The model is proved against the kit cell at the middle of the cell's
  grid, under a ramp and under the far end of 100 µm of M2 behind INVx1, and at the grid's fastest slew into
  its lightest load and into the load a quarter along its loads, both edges: delay and slew within 2 %, and
  the output stage's `dc_current` at its held rail within 2 % of the holding curves. A group that misses is
  written without CCS noise groups and stands on signoff/pending as `ccsn:CELL/PIN-OUT/SIDE`. 18 of the 26
  groups pass, INVx1, BUFx8 and every NAND2xp5 and AOI22xp5 group among them; XOR2xp5's two-stage groups and
  B with A high, and five MAJIxp5 groups miss by 1.02 to 2.71 of the bound (reports/ccsn-proof.md).
- ngspice runs go through a pool of single-threaded workers (`--jobs`, `--launcher "srun -n1 -c1"`) with a
  cache keyed by BLAKE3 of the expanded deck, `.spiceinit`, ngspice version and osdi. A second run makes no
  ngspice run and writes the same bytes.
- `rumble-couple wires`: the cross-sections of M2 and M3 (width, spacing and pitch from the technology LEF,
  thickness from the cell netlists' PEX, resistance per µm from the platform's setRC.tcl) and a 2-D
  method-of-moments solver that gives the full capacitance matrix per µm, second and third neighbours
  included. The dielectric height and permittivity of each layer are fitted to the kit's OpenRCX patterns
  (`Metal N OVER N-1`), and `wire-fit.md` reports every rule row against the model, the middle line of a
  5-line bus against setRC.tcl, even and odd mode per line, and the thesis's table 5 ratios.
- `rumble-couple bus CASE.toml`: a bus of 2 to 8 lines (tests/cases/bus/) with a driver arc, side state,
  input slew and receivers per line, written to build/bus/NAME/ as SPEF (lumped C, lumped RC or n-section
  π lines, couplings on the same section nodes), a structural Verilog netlist with the side inputs tied, a
  nets file naming each net's driver arc and receivers, and the even- and odd-mode table. The SPEF is written
  in fF unless the case sets `spef_capacitance = "pF"`, as bus2_pf does (bus2 in `*C_UNIT 1 PF`). The SPEF reader
  honours any units and the name map, and merges 0 Ω nodes. A net's total must lie within half a unit of its
  own last written digit plus half a unit of the last digit of each cap, summed exactly, so the six-digit
  values of OpenRCX read (tests/fixtures/ holds its SPEF of the flow's gcd on asap7, and a bare `0` is an
  exact zero). OpenSTA reads each bus with `sta/read_bus.tcl` with no warning, and its wire capacitances equal
  the SPEF totals.
- `rumble-couple delay --verilog V --spef S --nets N [--liberty L…] [--out DIR]`: stage delay and slew of
  every net at both output edges, couplings grounded. Each net's RC network gives its moments and
  O'Brien–Savarino π. Where the arc has a CCS noise model, that model drives the net's reduced network: a
  ramp at the net's slew into its first stage, BUFx8's internal node kept as a state, and the last stage's
  `dc_current`, Miller capacitance and own capacitance at the driver pin, Newton at the source nodes with a
  counted limit. The driver node and every receiver node are ports, kept as voltages, and the rest of the
  net is projected onto a PRIMA basis (block Arnoldi on G_ii⁻¹C_ii and G_ii⁻¹B, G_ii being the interior's
  conductance block). The basis takes 2, 4, 6 and then 8 columns a port, never more than the interior has,
  until two orders agree: each receiver pin's delay and 10–90 % slew within 0.1 % of the larger, both orders
  run on the first one's time steps. A net whose orders never agree runs whole, as does a net whose interior
  the second order would already span, and a net with no interior (a lumped C) needs no basis. Gear's
  second-order method steps the reduced network with the step set by its local error (2·10⁻⁵ of the supply
  a step), a step landed on every threshold and slew level at the ports and on the input's corners, and at
  most 6,000 steps a transition, past which the net, edge and time are an error. Each receiver loads its pin with its first receiver capacitance until its threshold and its
  second after, and because a receiver is a port, its switch is one diagonal entry of the reduced network.
  `--exact` times every network whole on the fixed count of steps a transition instead, as the reduction's
  second simulation. An arc whose CCS noise model the proof left out is driven by its held output's DC current,
  switched on by a ramp fitted to its tables at Ceff (charge matching on the π), and an arc with neither, as
  in the shipped Liberty, by a Thevenin ramp behind Rd fitted the same way. The held current and the
  Thevenin ramp drive the reduced network as the CCS noise model does, over the window the whole network
  takes, because a holding curve can stop a hair short of its rail. An equivalent ramp is a least-squares fit
  over samples, so the reduced run's waveform is read for it at `--exact`'s step times. delay.csv and
  delay.txt name the driver model of every net edge, and delay.txt the steps and Newton iterations taken and
  how many net edges were reduced or run whole.
  Delays and 10–90 % slews are read from the waveforms at the driver and receiver pins, with the
  least-squares ramp for the next stage beside them, into DIR/delay.csv and delay.txt. It runs from any
  folder. Without `--liberty` it reads the project's own Liberty in the source tree it was built from; it
  reads the kit's shipped `.lib.gz` files as they are, and of several files the first listed that defines a
  cell serves it, as OpenSTA links, so the kit's whole set can follow ours. delay.txt names the file that
  served every driver and receiver cell, and the commit the binary was built from. A cell defined twice in
  one file, a missing file, and a slew or Ceff outside a table are errors.
- Nets in a chain: where a net's driver input is a receiver pin of another net of the nets file, that net is
  timed first and its pin's figures drive the arc, so only a net fed from a port carries `slew_ps`. The CCS
  noise driver takes the pin's waveform itself (cut where it has settled to 0.1 % of its swing), and the
  other drivers take its equivalent ramp. delay.csv gives each net edge's input and the arrival at its
  driver's input, and the SDF times each stage's arc once, from the net it drives.
- `rumble-couple delay … --sdf FILE`: SDF 3.0 of the same run, an `IOPATH` per driver arc in the `COND` of its
  side state and an `INTERCONNECT` per receiver pin, each `(min:typ:max)` the grounded value. A receiver that
  drives an output port gets an `IOPATH` of its own arc too, timed at the port load. A receiver inside a
  design, such as `_521_` of the flow's gcd, drives nets whose load the nets file does not give, so its arc is
  left to the reader of the SDF. `sta/read_sdf.tcl` reads it into OpenSTA with no warning, and every path's
  arrival equals the sum of its SDF values. On bus8 every arc that can switch is annotated. On gcd, with the
  kit's Liberty beside ours, OpenSTA annotates the two arcs written and warns only while reading the kit's
  Liberty. `sdf::of_coupled` writes the same file with coupled `(min:typ:max)` triples on the driver and
  lines of the nets it is given, and `sta/coupled_sdf.tcl` checks that OpenSTA's min and max paths through
  them add up.
- The netlist reader takes structural Verilog as Yosys (`write_verilog -noattr`) and OpenROAD write it:
  statements across lines, plain and ANSI headers, escaped names, buses taken apart into bits named as SPEF
  names them (`req_msg[3]`), bit and part selects, concatenations, sized constants, `assign` between nets, and
  several modules, of which the top is the nets file's design. Pins connected by position, behavioural
  statements and a directive such as `` `define `` are errors, and every error names the file and the line
  of the statement.
- `rumble-couple coupled --verilog V --spef S --nets N [--liberty L…] [--victims NET,…] [--counts K,…]
  [--out DIR] [--sdf FILE] [--exact]`: coupled delay. Every line of the nets file is driven at once on the
  coupled network from the SPEF, each coupling between its two lines: by its CCS noise model, or where the
  proof left that out by its held output's curves (the start level's holding the line until its own edge has
  moved 5 to 10 % of the swing, the final level's switched on over the shorter of the fitted ramp and the
  input's own), or by its Thevenin ramp. The network is reduced as a single net's is: every line's driver and
  receiver nodes are voltage ports, and one block Arnoldi basis over all of them (2, 4, 6 or 8 columns a port)
  projects the interior by congruence. A row's order is checked against the next one on the same steps at the
  run on the settled victim and at the search's extreme, where the victim's last 50 % crossings and 10-90 %
  slews must agree within 0.1 % (a held victim's peaks within 1 mV). Where they do not, the order rises and the
  search runs again, and a network whose orders never agree runs whole. Gear's second order runs on steps of a
  power of two times the smallest, set by its local error (2·10⁻⁵ of the supply), a step over an input edge
  being at most a sixteenth of it, with Newton at every driver node together and a counted limit of steps and
  iterations. `--exact` runs the whole network with every input edge cut into at least 128 steps and each step
  moving no node by more than 1/400 of the supply, as the reduction's second simulation. coupled.txt counts
  the runs of each kind and the order checks. Modes are set on the lines: the victim line's edge, the
  aggressor lines' edge from the mode table (same or opposite), each line's input edge from its arc. The
  aggressors are the victim's nearest by coupling, 1 to N−1 of them, and every other line is held at the
  victim's starting level. τ, the aggressors' input crossing after the victim's, is searched on a grid of 13
  over a window from before the aggressors' own receiver crossings to past the victim's last one (by two slews
  each), widened where the extreme lies at an end, then by ten rounds of bisection. Where the extreme and its
  neighbour lie on a line of slope 1 (the aggressors alone carry the crossing there) each bisection goes to
  the jump on the other side, and up to four more rounds follow it. A delay is read at the
  last threshold crossing of the latest receiver pin, and Δd is it less the release-1 grounded delay, so the
  quiet row is a figure of its own. Where opposite aggressors that switch on the settled victim take it back
  across its threshold, the row has no bounded delay and says so. DIR/coupled.csv and coupled.txt hold every
  row: net, edge, mode, count, aggressors, worst τ, delay, Δd, driver model. `--sdf` writes `(min:typ:max)`
  on each victim's `IOPATH` and `INTERCONNECT`: typ the quiet delay, max the largest opposite and min the
  smallest same-direction delay over τ and count, and it refuses a net whose max is unbounded.
- `rumble-couple glitch --verilog V --spef S --nets N [--liberty L…] [--victims NET,…] [--counts K,…]
  [--out DIR] [--exact]`: glitch on a held victim, on the reduced network as `coupled` runs it, the order
  checked at the aligned run. The victim line is held by its driver with its input at the rail that
  holds the line high while its aggressor lines fall (a dip), or low while they rise (a bump). Each aggressor's
  input edge follows from its arc, and every other line is held at the victim's level. The hold is the
  victim's CCS noise model or its held curve at that rail, and a victim whose Liberty gives neither is an error
  naming the net, the cell and the level. The glitch at a receiver pin is its largest move off the rail, read
  at the vertex of a parabola through the largest sample and its neighbours, and the net's figure is its worst
  pin. The aggressors are the victim's nearest by coupling, 1 to N−1 of them. Each runs alone first, and is
  then moved so that its peak at the worst pin falls on the nearest aggressor's. Two coordinate passes over
  the other aggressors' offsets follow, nearest first, each a search on the full coupled transient over a
  window four of that aggressor's slews wide (a grid of 7, widened at most four times where the peak lies at an
  end and an error past that, then eight rounds of bisection). A single aggressor needs no search, because on a
  held victim its offset only moves the glitch in time. DIR/glitch.csv and glitch.txt hold every row: net,
  polarity, count, aggressors with their input offsets, the peak in mV and in % of VDD with its time and pin,
  the margin to the receivers' input threshold, the victim's hold and each aggressor's driver model, and the
  transients run. VDD and the thresholds come from the Liberty headers (50 % of 0.7 V in ours). glitch.txt ends
  with each net's worst row, the one of least margin. reports/glitch-bus8-line4.txt is bus8's line4 at every
  count, with the command and commit that wrote it.
- `cargo bench --bench coupled_bus8`: the coupled delay of every bus8 line, all modes and counts, on one core,
  beside ngspice with the kit's cells on the same coupled decks (reports/coupled-speed.md).
- `rumble-couple prove coupled-delay`: the coupled-delay proof on the cases of tests/cases/coupled/cases.toml
  (bus8 at counts 1, 3 and 7, bus3_rc and bus5 at 1 and N−1, both edges). ngspice runs the kit cells on the
  whole coupled ladder built from the bus description, each copy (one τ) a transient of its own, and searches
  τ on its own: a grid of 7 copies in one deck, then five rounds of 4 copies around its extreme, a deck each.
  A round splits both sides of the extreme into thirds, or only the side towards a jump in the last crossing
  into fifths, and up to two more rounds follow at a jump. Opposite aggressors are first switched on the
  settled victim, and a row whose glitch crosses there runs that one deck. Each victim and edge has one
  grounded run. The proof may run at most 200 decks. The largest opposite, smallest same and quiet delays are
  held to ngspice's own extremes within max(5 %, 2 ps) (`coupled_delay_ratio`), and Δd within max(5 % of
  ngspice's Δd, 2 ps) (`delta_delay_ratio`), for signoff's `[[bench]] coupled`. Same-direction rows that an
  `xtalk:` row of signoff/pending holds are left out of both figures and reported beside them. It writes
  build/reports/coupled-delay-proof.md, with each row's decks, copies, window and core-seconds, what each
  round cost and moved, and the schedule of the ngspice runs, and histograms of both ratios. The rows at the
  worst delay and Δd ratios are searched again with `--exact`, and their differences are reported, not gated
  (`coupled_delay_reduced_less_exact_ps`, `delta_delay_reduced_less_exact_ps`).
- `rumble-couple prove glitch`: the glitch proof on the cases of tests/cases/glitch/cases.toml (bus2 and its
  pF copy bus2_pf at count 1, bus3_rc at 1 and 2, bus5, bus5_mixed and bus8 at 1, 2 and N−1, each victim at
  both polarities). bus5_mixed is a 5-line bus of unequal drivers (BUFx8, AOI22xp5, NAND2xp5, INVx1) and input
  slews from 10 to 80 ps. The calculator reads each bus as `rumble-couple bus` writes it and gives its row as
  `rumble-couple glitch` does. ngspice runs the kit cells on the whole coupled ladder built from the bus
  description, the victim's input held at its rail, and searches on its own. Every aggressor first runs alone,
  one copy each in one deck, and each is moved so that its peak at the worst pin falls on the nearest's. A grid
  of 7 copies in one deck then moves every aggressor but the nearest together against it, and 4 copies around
  the grid's largest follow in one more deck. A largest at the grid's edge widens the grid at most twice and
  fails the proof past that, and a single aggressor needs its lone copy only. The lone deck also runs the
  calculator's own offsets, which is reported beside ngspice's largest and never searched from. The
  calculator's largest glitch is held to ngspice's own largest within 20 mV (`glitch_error_mv`) for signoff's
  `[[bench]] glitch`, and the proof may run at most 200 decks. It writes build/reports/glitch-proof.md with
  every row's offsets, decks and copies, what the decks cost beside the coupled-delay proof's when that ran in
  the same build folder at the same commit, and the histogram of the signed errors (glitch-errors.txt and .svg).
  The worst row, and each bus's worst, are searched again with `--exact`, and their differences are reported,
  not gated (`glitch_reduced_less_exact_mv` at the worst row, `glitch_reduced_less_exact_largest_mv` over all).
  At one point (bus5 line2, a bump with one aggressor) it also shows the 20 mV budget's shares against
  ngspice: the aggressor waveform (each aggressor's driver pin forced to ngspice's own waveform through 1 Ω),
  the holding current (the victim's forced the same way), and sections and timestep (ngspice at twice the
  sections and half the step), each beside its plan of 8, 6 and 3 mV, printed as `share_*_mv` and not gated.
- `cargo bench --bench delay_bus8`: the calculator's speed on bus8, one core, beside ngspice running the kit's
  cells in the stage proof's decks, ngspice on the calculator's own network and driver, and OpenSTA's arnoldi and
  dmp_ceff_elmore on the same Liberty and SPEF (reports/delay-speed.md). The kit-cell decks run once, about a
  minute of ngspice. `cargo bench --bench delay_bus8 -- --least-of-three` runs them three times and takes the
  least, and the report says which was done.
- `rumble-couple prove stage`: the stage proof. At the 364 fixed points of tests/cases/stage/points.toml
  (every arc and edge, slews off the grid, lumped C, lumped RC, distributed and tapped lines of 5 to 200 µm,
  and one short line of 2 to 8 µm of M2 behind a 5 to 20 ps input an arc and edge) the kit cell drives the
  line's ladder into INVx1 receivers in ngspice, and the calculator and OpenSTA's
  four calculators time the same nets. It prints `stage_delay_ratio` and `stage_slew_ratio` (worst error
  over max(5 %, 2 ps)) and `stage_step_ratio` (the largest change at one point a cell when the CCS noise
  driver takes four times the steps, over 0.1 %), for signoff's `[[bench]] stage`, whose `[[spec]]` rows
  hold each to 1. Every point is also timed on `--exact`, and `stage_reduced_ratio` is the default's worst
  receiver-pin delay or slew difference from it over max(0.2 %, 0.04 ps), held to 1 by its own `[[spec]]`
  row. It writes build/reports/stage-proof.md with both histograms, the worst pins by driver model beside
  the driver pin's error, the step check, and the worst pins of the default against `--exact`.
- `rumble-couple path CASE.toml`: a timed path of tests/cases/path/ (3 to 5 arcs of the library, each driving
  a line of M2 or M3 into the next stage's pin, the last into INVx1) written to build/path/NAME/ as
  `rumble-couple bus` writes a bus: a Verilog netlist, a SPEF with couplings grounded and a nets file in
  which only the first net has a slew. `rumble-couple path --write-cases DIR` draws the 40 committed cases
  again (fixed count and seed).
- `rumble-couple prove paths`: the path proof. ngspice runs one deck a path with the kit cells and every
  line's ladder, built from the case, the input rising and then falling. The calculator times each path
  with the waveform hand-off and with the equivalent ramp, OpenSTA reads our SDF, and OpenSTA's four
  calculators time the same SPEF. It prints `path_delay_ratio` (the calculator) and `path_sdf_ratio`
  (OpenSTA with our SDF), each the worst end-pin arrival error over max(5 %, 2 ps a stage), for signoff's
  `[[bench]] paths`, whose `[[spec]]` rows hold each to 1. Edges through a stage that a `path:` row of
  signoff/pending names are left out of those two figures and reported beside them. Each path is timed on
  `--exact` as well, and `path_reduced_pct` is the largest end-pin difference of the default from it, in %
  of `--exact`'s arrival (reported, not gated). It writes build/reports/path-proof.md and histograms of the
  arrival errors.
- `rumble-couple prove ccsn [--liberty L] [--build DIR]`: the CCS noise proof of a written library, its
  figures `ccsn_delay_ratio`, `ccsn_slew_ratio` and `ccsn_holding_ratio` (worst error over the 2 % bound,
  over the groups written with the model) for signoff's `[[bench]] ccsn`, whose `[[spec]]` rows hold each to
  1, and DIR/reports/ccsn-proof.md.
- `rumble-couple prove energy [--liberty L] [--build DIR]`: the energy proof of a written library. At every
  point of every timing group's energy tables ngspice runs the kit cell once, its output rising and then
  falling behind input ramps of the point's slew into a lumped load, each edge followed by at least 0.5 ns and
  ten output transitions past its delay. An edge's energy is the supply's charge over its span less the
  current that stood before its ramp, and the load's C V² comes off the rise. A quiet span whose second half
  still holds 1 % of the pair's energy beyond its closing current is an error. `energy_factor` is the worst
  factor, either way, of `rise_power` plus `fall_power` against ngspice's sum, for signoff's
  `[[bench]] energy`, whose `[[spec]]` row holds it within a factor of 1.1, our own bound (signoff compares
  one point a pin within 1.35). It writes DIR/reports/energy-proof.md and every point to DIR/prove/energy.csv.
  The committed library's worst is 1.072, MAJIxp5 B with A high and C low at 20 ps into 0.18 fF
  (reports/energy-proof.md).
- `sta/map`: Yosys maps a design of tests/cases/map/ onto every Liberty written, proves the mapped netlist
  equal to the design, and OpenSTA times it with no warning.
- `rumble-couple report`: the sign-off report of a `signoff run` (reports/signoff-tt.md), with each step's time
  against its budget and both coupled proofs' decks and processor seconds.
- tests/faults/: deliberate test-bug patches that signoff's `[[fault]]` runs apply to a copy of the tree, each
  of which its focused test must catch by value: the mode table's opposite entry read as the same-direction
  one (tests/coupled_fault.rs) and a coupling capacitance in pF read as fF (tests/cc_pf_fault.rs).
- liberty/rumble_couple_tt.lib: the committed sample, written by `rumble-couple characterise`.
- doc/design_review.rst: the project's review table, every finding with its severity, fix and covering test
  or pending row.

Everything else of the plan stands, row by row, on signoff/pending.

## Set-up and use

On a machine with ngspice 45, the ASAP7 kit at `$PDK_ROOT` and OpenROAD-flow-scripts at `$FLOW_HOME`:

    cargo run --release -- characterise      # the main job: the built cells at tt into build/lib/tt/
    tests/run                                # the tests: two characterisations, cargo test --release, sta/map,
                                             # the wire fit, the buses of tests/cases/bus/ and their delays,
                                             # signoff run

`tests/run` needs the sign-off command `signoff` (below) on PATH; `.ci/run` is the same run with the tools'
set-up and the checks on signoff/pending.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). `signoff run
signoff/rumble_couple.toml` judges the written Liberty: OpenSTA and Yosys read it, logic, arcs against fresh
ngspice runs, the reference tables of the kit, and the rows of the CCS noise, energy, stage, path,
coupled-delay and glitch proofs. Its last line is the verdict: only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means that everything that failed stands on signoff/pending, the one list of unmet figures and of the
plan's parts not built yet, which CI prints. No release is cut while it holds a row.
