# Path case path35, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path35"
slew = 149.57

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 13.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "!B & C"
layer = "M2"
length = 8.4
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & B2"
layer = "M2"
length = 11.4
model = "distributed"
sections = 4
taps = [0.5]
