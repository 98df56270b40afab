# Path case path26, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path26"
slew = 12.38

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M3"
length = 53.8
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 40.1
model = "lumped-c"
sections = 1

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "A"
when = "!B & C"
layer = "M3"
length = 34.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M3"
length = 10.4
model = "distributed"
sections = 3
