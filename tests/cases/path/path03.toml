# Path case path03, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path03"
slew = 6.66

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & !B2"
layer = "M2"
length = 99.3
model = "distributed"
sections = 5

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M3"
length = 31.4
model = "distributed"
sections = 3

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M2"
length = 159.3
model = "distributed"
sections = 8
taps = [0.5]
