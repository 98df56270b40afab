# Path case path17, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path17"
slew = 18.77

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "!B & C"
layer = "M3"
length = 102.6
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & B1 & !B2"
layer = "M3"
length = 10.6
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & A2 & B1"
layer = "M2"
length = 17.5
model = "distributed"
sections = 4
taps = [0.5]
