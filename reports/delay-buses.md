# Stage delay on the buses, couplings grounded

The calculator takes each net of a bus from its SPEF with every coupling put to ground, reduces it to its
driving-point π, and finds Ceff by matching the charge that the driver delivers to the π up to the driver
pin's 50 % crossing. The driver is the held output's DC current from the Liberty's holding curves, switched
on by a ramp fitted to the arc's delay and slew at Ceff, and it drives the whole RC network with each
receiver's first capacitance until its threshold and its second after. Every delay and slew is read from
those waveforms. With the shipped Liberty, which has no holding curves, the driver is a ramp behind Rd.

The tables of `rumble-couple delay` on the 2-, 5- and 8-line buses of tests/cases/bus/, with the project's
own Liberty, are reports/delay-bus2.txt, delay-bus5.txt and delay-bus8.txt (`.ci/run` on a clean clone of
commit 13de3a3). On bus8 the weak drivers at the end of 200 µm of M3 give receiver slews up to 1013 ps
(MAJIxp5 rising into AOI22xp5 B2), inside the 2,560 ps top of the slew grid, so bus8 gets its SDF (review
table O6).

## Against ngspice at one point

`cargo test --release --test dcalc_second_simulation -- --nocapture` at commit 041c47a runs two checks on
the INVx1 victim in the middle of bus5 (line2, 100 µm of M2 in 5 π sections, BUFx8 neighbours). The first
puts the calculator's own driver (a behavioural source of the held current, switched on by its fitted ramp)
and receivers (a capacitance that steps at the threshold) into ngspice with the SPEF's network. The second
runs the kit cell on the π.

| check | edge | calculator | ngspice | difference |
| --- | --- | --- | --- | --- |
| the same driver into the same network, stage delay | rise | 127.969 ps | 127.981 ps | −0.010 % |
| the same, receiver slew | rise | 263.082 ps | 263.074 ps | +0.003 % |
| the same, stage delay | fall | 109.921 ps | 109.932 ps | −0.010 % |
| the same, receiver slew | fall | 216.234 ps | 216.240 ps | −0.003 % |
| driver-pin delay at Ceff (14.75 fF) against the kit cell on the π | rise | 70.613 ps | 71.123 ps | −0.72 % |
| driver-pin delay at Ceff (12.80 fF) against the kit cell on the π | fall | 53.194 ps | 53.197 ps | −0.01 % |

The network solver agrees with ngspice within 0.01 %. With the Thevenin driver of commit 52317a2 the
driver-pin delays were 4.5 % and 7.9 % short on the same π. The current-source driver of the holding curves
brings them within 0.72 %.

## The shipped Liberty

The kit's libraries are read as they are (`--liberty` with the `.lib.gz` files). They cannot time bus5 or
bus8. BUFx8's Ceff of 5.51 fF on bus5 lies under the 5.76 fF first load of its shipped tables, and on bus8
the AOI22xp5 driver of line3 settles at 25.7 fF, over the 23.04 fF last load of its shipped tables. The
calculator stops with the table and point named, as design review R16 asks. The Ceff iteration starts at the
total load, or at the table's last load where the total lies past it, so that only the settled Ceff has to
be inside the table. A bus2 of INVx1 drivers fits, and `tests/dcalc_ceff.rs` times it with both libraries.

## Speed

reports/delay-speed.md (`cargo bench --bench delay_bus8` in `.ci/run` on a clean clone of commit 92b4a0e, 8
cores under a load average of 6.5) times every net of bus8 at both edges on one core. The calculator's delay
calculation takes 0.078 s, and 0.086 s with the Liberty, SPEF and nets file read. The current-source driver
runs each net twice, the first time for the receivers' slews. ngspice running the kit's cells in the stage
proof's decks on the same 16 net edges takes 61.3 s, 786 times as long, and ngspice on the calculator's own
linear network takes 0.81 s, 10.4 times. OpenSTA's arnoldi and dmp_ceff_elmore take 0.82 and 0.87 ms for the
delay calculation on the same Liberty and SPEF, so they are about 95 times faster than ours. The `.ci/run` of
13de3a3, on the same code and Liberty, timed the calculator at 0.115 s (552 times under ngspice), so these
single-core times vary by half between runs on this machine. The plan asks for 1,000 times over ngspice with
the kit's cells on all coupled modes, which are not built.
