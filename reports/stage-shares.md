# Where the stage proof missed, and what mended it

The first stage proof (commit 647d90c) missed its bound at 13 receiver pins in delay and 35 in slew, with a
Thevenin driver and one pin capacitance per receiver. Two of its worst points were run again in ngspice by
`cargo test --release --test stage_shares -- --nocapture` (commit 041c47a), against the calculator as it
is now and against the Thevenin driver with the single pin capacitance.

| point | figure | ngspice, kit receivers | ngspice, receivers as capacitors | now | Thevenin, one capacitance |
| --- | --- | --- | --- | --- | --- |
| p168 rcv0_0:A | stage delay | 29.365 ps | 29.359 ps (0.4733 fF), 31.800 ps (0.6151 fF) | 29.222 ps | 31.690 ps |
| p168 rcv0_1:A | stage delay | 29.455 ps | 29.438 ps (0.4733 fF), 31.892 ps (0.6151 fF) | 29.304 ps | 31.783 ps |
| p262 rcv0_0:A | receiver slew | 711.702 ps | | 710.028 ps | 795.895 ps |

At p168 (AOI22xp5 B2 falling at a 203 ps input into 5.9 µm of M3 with two receivers) the delay miss was the
receivers. Before its threshold the INVx1 input draws 0.473 fF, not the 0.615 fF of its pin capacitance,
because its own output has not switched yet. On a short line the two pins are half of the load. The
Liberty now carries CCS `receiver_capacitance` for every input pin, and the calculator loads each receiver
with the first value until its threshold and the second after it.

At p262 (MAJIxp5 A falling at an 8 ps input into 171 µm of M3, lumped RC) the slew miss was the driver. A
ramp behind a resistor keeps the large-signal resistance of the table's slope for the whole edge, while the
real driver ends its edge in the linear region with a lower resistance. The driver is now the held output's
DC current (the Liberty's `steady_state_current_low` and `_high`), switched on by a ramp fitted to the
tables at Ceff, and it lands within 0.3 % of ngspice there.

What still missed then, BUFx8 into resistive lines, whose internal node the current source does not carry,
and AOI22xp5 at slow inputs into short lines, is in reports/stage-proof-held-curve.md. Since 9a3dd9f the CCS
noise model drives every arc that carries one, and no pin of reports/stage-proof.md is over its bound.
