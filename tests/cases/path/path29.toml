# Path case path29, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path29"
slew = 8.82

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "B & !C"
layer = "M2"
length = 29.4
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & A2 & B1"
layer = "M3"
length = 8.0
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M2"
length = 36.5
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "A1 & !A2 & B2"
layer = "M3"
length = 53.5
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "!B & C"
layer = "M3"
length = 26.4
model = "lumped-c"
sections = 1
