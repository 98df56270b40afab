# Path case path24, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path24"
slew = 71.91

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 81.5
model = "lumped-c"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "!A & C"
layer = "M3"
length = 34.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M2"
length = 6.8
model = "distributed"
sections = 3
