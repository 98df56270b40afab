# Path case path31, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path31"
slew = 5.61

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M2"
length = 170.2
model = "distributed"
sections = 9

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 107.0
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M2"
length = 31.3
model = "lumped-c"
sections = 1
