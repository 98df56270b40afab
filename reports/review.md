# The project's review table

One row for each finding R1 … R15 of "rumble-couple: design review of the architecture", naming the test or
run that covers it, or "not built yet" with the part (and issue) that will. Cases of the second review of the
plan are in doc/design_review.rst and tests/cases/review2/. Kept up to date as parts land.

| finding | covered by | state |
| --- | --- | --- |
| R1 modes on the lines, not the inputs | not built yet: coupling modes (architecture §7; pending row plan:xtalk-modes) | open |
| R2 the driver arc's side state | partly: `liberty::Arc` carries `when` and `sdf_cond`; INVx1 and BUFx8 have no side inputs. The Boolean difference, `when`/`sdf_cond` per group and side inputs tied in the decks come with issue 3 (rows rumble_couple:liberty:*/tt/present); the nets file carrying it with issue 4 | open |
| R3 the alignment sweep and its proof | not built yet: delta delay with counted bisection and its proof (plan:xtalk-delta-delay, plan:prove-coupled-delay); the second review's case 1 deck holds the case | open |
| R4 a middle-track test that can fail | not built yet: field solver with non-adjacent terms and the worst-victim proof in both orders (issue 4; plan:wire-field-solver, plan:prove-worst-victim) | open |
| R5 the thesis's equation 3-2 sign | not built yet: signed closed-form glitch check of the network solver (plan:network-closed-forms) | open |
| R6 lumped C and NaN in a worst-of | partly: every characterisation measure that is not finite or out of range is an error naming its deck (`delay_and_slew`, `internal_energy`, `pin_capacitance`, `leakage_power`, and `between::worst`, which fails on a non-finite error; unit tests in src/characterise/). The lumped-C π case waits for the calculator (plan:calc-pi-model) | open |
| R7 Δd from the grounded release-1 delay | not built yet: plan:xtalk-delta-delay | open |
| R8 worst-case functions within their range | not built yet: plan:xtalk-worst-case-functions | open |
| R9 the screen's error band | not built yet: plan:xtalk-screen | open |
| R10 worst-victim near-ties, both orders | not built yet: plan:xtalk-worst-victim, plan:prove-worst-victim | open |
| R11 time budgets for proofs | partly: the characterisation's time from an empty cache, with its core count, is in reports/signoff-tt.md; proof budgets come with the proofs (plan:prove-*) | open |
| R12 the 5 %/2 ps shares; 1 % for interpolation | the interpolation share: 13 × 13 log grid, and `rumble-couple characterise` runs ngspice at 24 middles of grid cells per arc and edge (fixed seed) against the tables' bilinear interpolation, leaving out a cell over 1 % (build/lib/tt/between.csv; worst in reports/signoff-tt.md). Ceff, Thevenin and network shares come with the calculator (plan:calc-*) | interpolation covered; rest open |
| R13 the 20 mV glitch budget split | not built yet: plan:prove-error-terms | open |
| R14 timed paths and the equivalent ramp | not built yet: plan:calc-equivalent-ramp, plan:prove-paths | open |
| R15 the calculator's time budget | not built yet: the calculator (plan:calc-*, plan:network-solver) | open |
