# Path case path04, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path04"
slew = 5.67

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M2"
length = 132.9
model = "distributed"
sections = 7

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M3"
length = 6.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A2"
when = "A1 & B1 & !B2"
layer = "M3"
length = 11.4
model = "distributed"
sections = 3

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "A"
layer = "M2"
length = 99.8
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & !A2 & B2"
layer = "M3"
length = 96.9
model = "lumped-c"
sections = 1
