# Path case path28, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path28"
slew = 16.64

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & B1 & !B2"
layer = "M2"
length = 17.7
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & B2"
layer = "M2"
length = 6.6
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "A & !C"
layer = "M3"
length = 7.3
model = "distributed"
sections = 3

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 43.8
model = "distributed"
sections = 4
taps = [0.5]
