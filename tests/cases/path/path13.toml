# Path case path13, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path13"
slew = 49.93

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M3"
length = 34.9
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 10.5
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & B2"
layer = "M3"
length = 138.6
model = "distributed"
sections = 8
taps = [0.5]
