# Cases of the glitch proof: a bus of tests/cases/bus/, its victim line (from 0) and the aggressor counts,
# nearest first. Each victim is held at both rails, a dip against falling aggressors and a bump against rising ones.

# Two lumped-C M2 lines: the INVx1 line beside a BUFx8
[[case]]
bus = "bus2"
victim = 0
counts = [1]

# The same bus with its SPEF written in pF
[[case]]
bus = "bus2_pf"
victim = 0
counts = [1]

# Three lumped-RC M3 lines: the NAND2xp5 line between two BUFx8 lines
[[case]]
bus = "bus3_rc"
victim = 1
counts = [1, 2]

# Five distributed M2 lines: the INVx1 line between BUFx8 lines
[[case]]
bus = "bus5"
victim = 2
counts = [1, 2, 4]

# Five distributed M2 lines of unequal drivers and slews (10 to 80 ps): the NAND2xp5 line in the middle
[[case]]
bus = "bus5_mixed"
victim = 2
counts = [1, 2, 4]

# Eight distributed M3 lines: the XOR2xp5 line between the AOI22xp5 and MAJIxp5 lines
[[case]]
bus = "bus8"
victim = 4
counts = [1, 2, 7]
