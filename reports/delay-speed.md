# Calculator speed on bus8

Written by `cargo bench --bench delay_bus8` (benches/delay_bus8.rs) at commit 92b4a0eddbbd04db8d1db5a703921c735cacd3b8, on a machine of 8 cores whose load average was 6.46 when the bench started. Every run is on one core, one after the other. The calculator times the 8 nets of tests/cases/bus/bus8.toml at both output edges (16 net edges), couplings grounded, and each of the others times the same 16 net edges.

| run | seconds | ratio to the calculator |
| --- | ---: | ---: |
| calculator | 0.07788 | 1.000 |
| calculator with its inputs read | 0.08569 | 1.100 |
| ngspice with the kit's cells | 61.26 | 786.5 |
| ngspice on the linear network | 0.8117 | 10.42 |
| OpenSTA arnoldi | 0.0008210 | 0.01054 |
| OpenSTA dmp_ceff_elmore | 0.0008660 | 0.01112 |

The calculator row is the delay calculation alone, from the Liberty, SPEF and nets file already read. The row below it reads them as well, as `rumble-couple delay` does. Both are the least of 5 runs.

ngspice with the kit's cells runs the stage deck of the stage proof (decks/stage.sp) once for every net and edge. The kit cell of the line's driver drives the line's RC ladder, built from the bus description, into the kit cells of its receivers with their side inputs tied. As in the stage proof, each deck's step is a fiftieth of its input ramp, at most 1 ps, and its window reaches ten time constants of a 10 kΩ driver into the whole line. The figure is the sum of the wall times of the ngspice processes, each on one thread and with an empty cache, and it is the least of 3 runs. ngspice on the linear network runs the calculator's own driver model (the switched current source, or the Thevenin ramp) into the same network at the calculator's 4000 steps, and shows the ratio of the network solver alone. It is also the least of 3 runs.

OpenSTA runs sta/time_bus.tcl on the same Liberty and SPEF, in a fresh process for every run, with one thread. Tcl's `clock microseconds` around `sta::find_delays` gives the delay calculation alone, without reading the inputs. This includes building the timing graph and the receivers' own arcs into the output ports, which our calculator does not time. Each row is the least of 5 runs.
