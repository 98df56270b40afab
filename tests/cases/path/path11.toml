# Path case path11, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path11"
slew = 5.71

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & B2"
layer = "M2"
length = 42.8
model = "lumped-c"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "!A & B"
layer = "M3"
length = 40.0
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "B & !C"
layer = "M2"
length = 17.9
model = "distributed"
sections = 3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "!A & C"
layer = "M3"
length = 144.4
model = "distributed"
sections = 8
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & !A2 & B1"
layer = "M2"
length = 6.5
model = "lumped-c"
sections = 1
