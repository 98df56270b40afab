# Path case path10, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path10"
slew = 5.32

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & B1 & !B2"
layer = "M2"
length = 20.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M2"
length = 25.0
model = "distributed"
sections = 3

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M3"
length = 52.0
model = "distributed"
sections = 4
taps = [0.5]
