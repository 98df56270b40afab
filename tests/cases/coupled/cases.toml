# Cases of the coupled-delay proof: a bus of tests/cases/bus/, its victim line (from 0) and the aggressor counts,
# nearest first. Both edges of each victim run, quiet and at every count same and opposite.

# Eight distributed M3 lines: the XOR2xp5 line between the AOI22xp5 and MAJIxp5 lines
[[case]]
bus = "bus8"
victim = 4
counts = [1, 3, 7]

# Three lumped-RC M3 lines: the NAND2xp5 line between two BUFx8 lines
[[case]]
bus = "bus3_rc"
victim = 1
counts = [1, 2]

# Five distributed M2 lines: the INVx1 line between BUFx8 lines
[[case]]
bus = "bus5"
victim = 2
counts = [1, 4]
