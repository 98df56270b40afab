# Path case path16, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path16"
slew = 9.8

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 50.3
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M2"
length = 18.6
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & B1 & !B2"
layer = "M2"
length = 10.4
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M3"
length = 61.1
model = "lumped-c"
sections = 1
