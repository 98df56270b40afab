# rumble-couple

A delay calculator with a crosstalk noise screen for coupled buses on ASAP7, in Rust, whose every figure is
proved against ngspice. It characterises the kit's cells with ngspice into its own Liberty, and (in the parts
still to come) reduces bus nets to π models, computes Ceff, stage delay and slew, glitches and delta delays,
and writes SDF that OpenSTA reads. The plan is "rumble-couple: architecture"; the method is the Durham thesis
"Characterisation of crosstalk defects in submicron CMOS VLSI interconnects".

## What is built

- `rumble-couple characterise`: INVx1_ASAP7_75t_R and BUFx8_ASAP7_75t_R at tt, from the kit's `.sp` netlists
  (with their `PM_` parasitic parts), 7nm_TT.pm and the BSIM-CMG osdi, into
  `build/lib/tt/rumble_couple_tt.lib`: `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` on a
  13 × 13 log grid, `rise_power`/`fall_power` on 7 × 7, pin capacitances, leakage per input state,
  `cell_leakage_power`, `area` from the kit LEF, `max_capacitance`. The header's units, thresholds, derate,
  `nom_*`, operating conditions and voltage map are read from the kit's shipped tt NLDM Liberty and written
  unchanged; no table value comes from a shipped library. It then runs ngspice between the grid points and
  compares with the tables (bound 1 %, design review R12), and leaves out of the library any cell that misses.
  ngspice runs go through a pool of single-threaded workers (`--jobs`, `--launcher "srun -n1 -c1"`) with a
  cache keyed by BLAKE3 of the expanded deck, `.spiceinit`, ngspice version and osdi; a second run makes no
  ngspice run and writes the same bytes.
- `rumble-couple report`: the sign-off report of a `signoff run` (see reports/signoff-tt.md).
- liberty/rumble_couple_tt.lib: the committed sample, written by `rumble-couple characterise`.

Everything else of the plan stands, row by row, on signoff/pending.

## Set-up and use

On a machine with ngspice 45, the ASAP7 kit at `$PDK_ROOT` and OpenROAD-flow-scripts at `$FLOW_HOME`:

    cargo run --release -- characterise      # the main job: the built cells at tt into build/lib/tt/
    tests/run                                # the tests: cargo test, two characterisations, signoff run

`tests/run` needs the sign-off command `signoff` (below) on PATH; `.ci/run` is the same run with the tools'
set-up and the checks on signoff/pending.

## Sign-off

The project needs the machine's sign-off command `signoff` (`signoff help`). `signoff run
signoff/rumble_couple.toml` judges the written Liberty: OpenSTA and Yosys read it, logic, arcs against fresh
ngspice runs, and the reference tables of the kit. Its last line is the verdict: only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, the one list of unmet figures
and of the plan's parts not built yet, which CI prints. No release is cut while it holds a row.
