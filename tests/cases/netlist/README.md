# Netlist cases

Small netlists for the structural Verilog reader, checked by tests/netlist_cases.rs. The hand-written ones
each hold one feature of the netlists that Yosys and OpenROAD write, and the last four must fail with the line
named in their first comment.

| File | What it holds |
| --- | --- |
| `multiline_header.v` | a port list and instances across lines, two statements on one line |
| `ansi_header.v` | directions and ranges in the port list |
| `escaped.v` | escaped module, port, net and instance names |
| `buses.v` | ranges both ways, bit and part selects, a concatenation, constants, an open pin, two modules |
| `assign.v` | `assign` of a port to a net and of constants |
| `adder4_yosys.v` | Yosys's netlist of tests/cases/map/adder4.v, hierarchy kept |
| `adder4_flat_yosys.v` | the same, flattened |
| `garbled.v` | a missing comma between pins |
| `unclosed.v` | an instance that is never closed |
| `positional.v` | pins connected by position |
| `directive.v` | a `` `define `` |

The two Yosys files were written by Yosys 0.69 from the source tree's root, mapping onto our own Liberty:

    yosys -p "read_verilog tests/cases/map/adder4.v; synth -top adder4; \
        dfflibmap -liberty liberty/rumble_couple_tt.lib; abc -liberty liberty/rumble_couple_tt.lib; \
        opt_clean; write_verilog -noattr tests/cases/netlist/adder4_yosys.v"

and the same with `synth -flatten -top adder4` into `adder4_flat_yosys.v`. Each keeps the first line Yosys
wrote.
