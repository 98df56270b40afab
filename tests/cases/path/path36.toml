# Path case path36, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path36"
slew = 67.4

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M3"
length = 116.3
model = "lumped-c"
sections = 1

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 13.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & B1 & !B2"
layer = "M3"
length = 11.5
model = "distributed"
sections = 3
