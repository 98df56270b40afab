# Path case path20, written by `rumble-couple path --write-cases` (src/path/generate.rs):
# one of 40 drawn with seed 0x70617468.

name = "path20"
slew = 49.34

[[stage]]
cell = "BUFx8_ASAP7_75t_R"
pin = "A"
layer = "M3"
length = 89.2
model = "distributed"
sections = 6
taps = [0.5]

[[stage]]
cell = "MAJIxp5_ASAP7_75t_R"
pin = "C"
when = "!A & B"
layer = "M2"
length = 5.6
model = "lumped-c"
sections = 1

[[stage]]
cell = "XOR2xp5_ASAP7_75t_SL"
pin = "A"
when = "B"
layer = "M3"
length = 47.6
model = "lumped-rc"
sections = 1

[[stage]]
cell = "AOI22xp5_ASAP7_75t_SL"
pin = "A1"
when = "A2 & !B1 & !B2"
layer = "M3"
length = 181.5
model = "distributed"
sections = 10

[[stage]]
cell = "NAND2xp5_ASAP7_75t_L"
pin = "A"
when = "B"
layer = "M3"
length = 74.0
model = "distributed"
sections = 4
taps = [0.5]
