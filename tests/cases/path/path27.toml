# Path case path27, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path27"
slew = 6.85

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "!A & B"
layer = "M3"
length = 35.4
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "B & !C"
layer = "M3"
length = 8.7
model = "lumped-c"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M2"
length = 46.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 169.9
model = "distributed"
sections = 9

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "A & !C"
layer = "M3"
length = 133.9
model = "distributed"
sections = 8
taps = [0.5]
