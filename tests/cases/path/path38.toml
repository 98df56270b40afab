# Path case path38, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path38"
slew = 70.86

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M2"
length = 10.1
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "A1 & !A2 & B2"
layer = "M3"
length = 59.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "!A & C"
layer = "M2"
length = 16.9
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M2"
length = 100.1
model = "distributed"
sections = 6
taps = [0.5]
