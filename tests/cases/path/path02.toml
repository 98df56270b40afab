# Path case path02, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path02"
slew = 67.16

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & A2 & B1"
layer = "M2"
length = 131.7
model = "distributed"
sections = 7

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 63.4
model = "distributed"
sections = 4

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & !B2"
layer = "M3"
length = 102.8
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 5.3
model = "lumped-c"
sections = 1
