# Path case path39, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path39"
slew = 73.42

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "A & !C"
layer = "M3"
length = 12.6
model = "lumped-c"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "B & !C"
layer = "M2"
length = 17.8
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & B1 & !B2"
layer = "M2"
length = 21.2
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & B2"
layer = "M2"
length = 160.5
model = "distributed"
sections = 10
taps = [0.5]
