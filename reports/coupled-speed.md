# Coupled-delay speed on bus8

Written by `cargo bench --bench coupled_bus8` (benches/coupled_bus8.rs) at commit 83f9d91c226b05b60e64c36415259782f9db1180, on a machine of 8 cores whose load average was 1.13 when the bench started. Every run is on one core.

| figure | value | goal (architecture §12) |
| --- | ---: | ---: |
| calculator, every line of bus8, both edges, quiet and same and opposite at counts 1 to 7 | 78.0 s | 30 s |
| of which reading the bus and its release-1 grounded figures | 0.55 s | |
| coupled transients | 4314 | |
| ngspice with the kit's cells, one single-copy coupled deck | 2.9 s | |
| ngspice for the same transients | 12656 s | |
| ratio | 162 | 1000 |

The calculator runs 240 rows (42 of them opposite rows whose glitch crosses the threshold on the settled victim, with no bounded delay), each same and opposite row a τ search of a grid of 13 and 10 rounds of bisection. ngspice runs the coupled-delay proof's deck (decks/coupled.sp) with one copy of the whole bus, the kit cells driving every line's ladder with its couplings, for line4 rising at τ = 0: quiet, same and opposite with one aggressor, and opposite with seven. Its time a transient is the mean of these 4 decks, each on one thread with an empty cache, and the ngspice row is that mean times the calculator's count of transients.
