# Coupled-delay speed on bus8

Written by `cargo bench --bench coupled_bus8` (benches/coupled_bus8.rs) at commit 457d3b89561f8d0741557213859fca617c297de9, on a machine of 8 cores whose load average was 2.90 when the bench started. Every run is on one core.

| figure | value | goal (architecture §12) |
| --- | ---: | ---: |
| calculator, every line of bus8, both edges, quiet and same and opposite at counts 1 to 7 | 36.5 s | 30 s |
| of which reading the bus and its release-1 grounded figures | 0.25 s | |
| coupled transients | 5440 | |
| ngspice with the kit's cells, one single-copy coupled deck | 1.3 s | |
| ngspice for the same transients | 6934 s | |
| ratio | 190 | 1000 |

The calculator runs 240 rows (42 of them opposite rows whose glitch crosses the threshold on the settled victim, with no bounded delay), each same and opposite row a τ search of a grid of 13 and 10 rounds of bisection, and up to 4 more at a jump. ngspice runs the coupled-delay proof's deck (decks/coupled.sp) with one copy of the whole bus, the kit cells driving every line's ladder with its couplings, for line4 rising at τ = 0: quiet, same and opposite with one aggressor, and opposite with seven. Its time a transient is the mean of these 4 decks, each on one thread with an empty cache, and the ngspice row is that mean times the calculator's count of transients.
