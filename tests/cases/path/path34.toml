# Path case path34, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path34"
slew = 10.97

[[stage]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
layer = "M2"
length = 6.7
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 18.4
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & !B2"
layer = "M3"
length = 7.7
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & !B2"
layer = "M3"
length = 57.0
model = "lumped-c"
sections = 1
