# Path case path23, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path23"
slew = 23.61

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 55.5
model = "lumped-c"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "!B"
layer = "M3"
length = 48.1
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & B1 & !B2"
layer = "M3"
length = 10.6
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M3"
length = 19.4
model = "distributed"
sections = 4
taps = [0.5]
