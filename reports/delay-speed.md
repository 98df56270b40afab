# Calculator speed on bus8

Written by `cargo bench --bench delay_bus8` (benches/delay_bus8.rs) at commit 457d3b89561f8d0741557213859fca617c297de9, on a machine of 8 cores whose load average was 5.65 when the bench started. Every run is on one core, one after the other. The calculator times the 8 nets of tests/cases/bus/bus8.toml at both output edges (16 net edges), couplings grounded, and each of the others times the same 16 net edges.

| run | seconds | ratio to the calculator |
| --- | ---: | ---: |
| calculator | 0.03903 | 1.000 |
| calculator with its inputs read | 0.04831 | 1.238 |
| calculator on --exact | 0.1787 | 4.578 |
| calculator on --exact with its inputs read | 0.1948 | 4.991 |
| ngspice with the kit's cells | 50.41 | 1292 |
| ngspice on the calculator's network and driver | 1.039 | 26.62 |
| OpenSTA arnoldi | 0.0005940 | 0.01522 |
| OpenSTA dmp_ceff_elmore | 0.0006790 | 0.01740 |

The calculator row is the delay calculation alone, from the Liberty, SPEF and nets file already read. The row below it reads them as well, as `rumble-couple delay` does. The two rows on `--exact` are the same with every network whole at the fixed step, as release 1 ran before the reduced network. Each is the least of 5 runs, the default and `--exact` taking turns.

ngspice with the kit's cells runs the stage deck of the stage proof (decks/stage.sp) once for every net and edge. The kit cell of the line's driver drives the line's RC ladder, built from the bus description, into the kit cells of its receivers with their side inputs tied. As in the stage proof, each deck's step is a fiftieth of its input ramp, at most 1 ps, and its window reaches ten time constants of a 10 kΩ driver into the whole line. The figure is the sum of the wall times of the ngspice processes, each on one thread and with an empty cache, from one run (`cargo bench --bench delay_bus8 -- --least-of-three` takes the least of 3). ngspice on the calculator's network and driver runs the calculator's own driver model (the CCS noise model as XSPICE table2D sources, the held output's switched current source, or the Thevenin ramp) into the same network at `--exact`'s step count, and shows the ratio of that network solver alone. That row is the least of 3 runs.

Drivers: CCSN at 12, current source at 4. Networks: reduced, two orders agreeing at 14, whole network, interior within the second order at 2. Over the 16 net edges the calculator took 8112 time steps and 12673 Newton iterations at the drivers (of the last run of each, the second where the receivers switch their capacitance).

OpenSTA runs sta/time_bus.tcl on the same Liberty and SPEF, in a fresh process for every run, with one thread. Tcl's `clock microseconds` around `sta::find_delays` gives the delay calculation alone, without reading the inputs. This includes building the timing graph and the receivers' own arcs into the output ports, which our calculator does not time. Each row is the least of 5 runs.
