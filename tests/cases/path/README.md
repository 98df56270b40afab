# Path cases

Each of the 40 files here is one timed path of 3 to 5 stages, drawn by `rumble-couple path --write-cases
tests/cases/path` from the fixed count and seed of src/path/generate.rs. The files must not be edited by
hand, because tests/path_cases.rs checks that they equal a fresh draw byte for byte. `rumble-couple path
tests/cases/path/path01.toml` writes a case's SPEF, Verilog netlist and nets file into build/path/path01/.
