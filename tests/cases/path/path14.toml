# Path case path14, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path14"
slew = 16.8

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & B1 & !B2"
layer = "M3"
length = 125.9
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M2"
length = 56.4
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & !B2"
layer = "M3"
length = 52.8
model = "distributed"
sections = 3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M3"
length = 96.6
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M3"
length = 7.2
model = "lumped-c"
sections = 1
