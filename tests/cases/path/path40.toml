# Path case path40, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path40"
slew = 8.36

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "A1 & !A2 & B1"
layer = "M3"
length = 22.7
model = "lumped-c"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "!B"
layer = "M2"
length = 54.2
model = "lumped-rc"
sections = 1

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 31.2
model = "distributed"
sections = 3

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "A & !B"
layer = "M2"
length = 30.3
model = "distributed"
sections = 4
taps = [0.5]
