# Path case path25, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path25"
slew = 139.1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M2"
length = 16.7
model = "distributed"
sections = 4
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M3"
length = 10.7
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & B2"
layer = "M3"
length = 56.3
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "A1 & !A2 & B2"
layer = "M2"
length = 184.7
model = "distributed"
sections = 10
