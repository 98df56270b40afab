# Path case path12, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path12"
slew = 28.52

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "A & !C"
layer = "M3"
length = 9.4
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "A1 & !A2 & B2"
layer = "M3"
length = 22.1
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M3"
length = 14.6
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M2"
length = 24.5
model = "lumped-c"
sections = 1
