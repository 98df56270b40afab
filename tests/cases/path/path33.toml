# Path case path33, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path33"
slew = 108.49

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "!A & C"
layer = "M3"
length = 82.9
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "!A & B"
layer = "M3"
length = 58.2
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & !B2"
layer = "M2"
length = 186.3
model = "distributed"
sections = 10
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & B2"
layer = "M3"
length = 14.9
model = "lumped-c"
sections = 1
