# Path case path21, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path21"
slew = 9.28

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "B"
when = "A"
layer = "M3"
length = 63.2
model = "lumped-c"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "!B"
layer = "M3"
length = 21.6
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & A2 & B1"
layer = "M3"
length = 15.7
model = "distributed"
sections = 3
