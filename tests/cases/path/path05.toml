# Path case path05, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path05"
slew = 126.24

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M2"
length = 50.8
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & B2"
layer = "M3"
length = 31.5
model = "distributed"
sections = 3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "!B & C"
layer = "M2"
length = 15.0
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "A1 & !A2 & B2"
layer = "M3"
length = 19.2
model = "lumped-c"
sections = 1
