# Path case path30, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path30"
slew = 9.1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & B1 & !B2"
layer = "M2"
length = 29.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M3"
length = 15.3
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & !A2 & B1"
layer = "M3"
length = 67.6
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "!B"
layer = "M3"
length = 31.1
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & !B2"
layer = "M3"
length = 5.9
model = "lumped-rc"
sections = 1
