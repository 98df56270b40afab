# Path case path37, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path37"
slew = 40.06

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M3"
length = 10.4
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & A2 & B1"
layer = "M2"
length = 65.0
model = "lumped-c"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M3"
length = 79.7
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & !A2 & B1"
layer = "M3"
length = 39.4
model = "distributed"
sections = 3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "!A & B"
layer = "M2"
length = 135.0
model = "distributed"
sections = 8
taps = [0.5]
