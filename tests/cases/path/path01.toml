# Path case path01, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path01"
slew = 26.92

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 116.7
model = "distributed"
sections = 6

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 55.0
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M2"
length = 13.5
model = "distributed"
sections = 3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "B & !C"
layer = "M2"
length = 114.8
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "A & !C"
layer = "M2"
length = 6.6
model = "lumped-c"
sections = 1
