# Calculator speed on bus8

Written by `cargo bench --bench delay_bus8` (benches/delay_bus8.rs) at commit 83f9d91c226b05b60e64c36415259782f9db1180, on a machine of 8 cores whose load average was 6.31 when the bench started. Every run is on one core, one after the other. The calculator times the 8 nets of tests/cases/bus/bus8.toml at both output edges (16 net edges), couplings grounded, and each of the others times the same 16 net edges.

| run | seconds | ratio to the calculator |
| --- | ---: | ---: |
| calculator | 0.1933 | 1.000 |
| calculator with its inputs read | 0.5426 | 2.807 |
| ngspice with the kit's cells | 63.01 | 325.9 |
| ngspice on the calculator's network and driver | 1.192 | 6.164 |
| OpenSTA arnoldi | 0.0008550 | 0.004423 |
| OpenSTA dmp_ceff_elmore | 0.0008650 | 0.004475 |

The calculator row is the delay calculation alone, from the Liberty, SPEF and nets file already read. The row below it reads them as well, as `rumble-couple delay` does. Both are the least of 5 runs.

ngspice with the kit's cells runs the stage deck of the stage proof (decks/stage.sp) once for every net and edge. The kit cell of the line's driver drives the line's RC ladder, built from the bus description, into the kit cells of its receivers with their side inputs tied. As in the stage proof, each deck's step is a fiftieth of its input ramp, at most 1 ps, and its window reaches ten time constants of a 10 kΩ driver into the whole line. The figure is the sum of the wall times of the ngspice processes, each on one thread and with an empty cache, and it is the least of 3 runs. ngspice on the calculator's network and driver runs the calculator's own driver model (the CCS noise model as XSPICE table2D sources, the held output's switched current source, or the Thevenin ramp) into the same network at about the calculator's step count, and shows the ratio of the network solver alone. It is also the least of 3 runs.

Drivers: CCSN at 10, current source at 6. Over the 16 net edges the calculator took 98021 time steps and 150636 Newton iterations at the drivers.

OpenSTA runs sta/time_bus.tcl on the same Liberty and SPEF, in a fresh process for every run, with one thread. Tcl's `clock microseconds` around `sta::find_delays` gives the delay calculation alone, without reading the inputs. This includes building the timing graph and the receivers' own arcs into the output ports, which our calculator does not time. Each row is the least of 5 runs.
