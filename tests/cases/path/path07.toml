# Path case path07, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path07"
slew = 134.42

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "B"
when = "!A & C"
layer = "M2"
length = 32.1
model = "lumped-rc"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "B"
when = "!A"
layer = "M2"
length = 14.4
model = "distributed"
sections = 3

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B2"
when = "!A1 & !A2 & B1"
layer = "M2"
length = 140.4
model = "distributed"
sections = 8
taps = [0.5]

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 36.3
model = "lumped-c"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "B1"
when = "!A1 & A2 & B2"
layer = "M3"
length = 135.7
model = "lumped-rc"
sections = 1
