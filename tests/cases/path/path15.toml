# Path case path15, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path15"
slew = 7.75

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M2"
length = 133.5
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M2"
length = 6.0
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & !B1 & !B2"
layer = "M2"
length = 5.8
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M3"
length = 40.7
model = "lumped-c"
sections = 1
