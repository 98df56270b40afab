# Mapping check

`sta/map` maps a small design onto the cells of the project's Liberty with Yosys, proves the mapped
netlist equal to the design and times it with OpenSTA. It shows that every Liberty we write can be
used by a synthesis and timing flow as it stands.

    sta/map tests/cases/map/chain.v chain build/map/chain liberty/rumble_couple_tt.lib

The arguments are the design file, its top module, an output folder and one or more Liberty files.
The driver prints the cell counts of the mapped netlist, one cell a line, and exits non-zero with a
message naming the step that failed. The integration test tests/yosys_map.rs runs it, so CI does too.

| File in the output folder | Contents |
| --- | --- |
| `mapped.v` | mapped netlist |
| `cells` | cell counts, as printed |
| `yosys-map.log` | synthesis and mapping (sta/map.tcl) |
| `yosys-equiv.log` | equivalence proof (sta/equiv.tcl) |
| `sta.log` | OpenSTA report (sta/time.tcl) |

## Steps

Yosys runs `synth -flatten` and maps with `abc -liberty`, then inserts `BUFx8_ASAP7_75t_R` on nets
that join an input port to an output port, as the synthesis of OpenROAD-flow-scripts does. Every cell
of the result must be a cell of the libraries. A leftover generic gate such as `$_NOT_` means that no
library cell has the function it needs, and the run fails naming it.

The proof reads the Liberty files without `-lib`, so Yosys builds each cell from its `function`. It
then flattens the mapped netlist and proves it against the design with `equiv_make`, `equiv_simple`,
`equiv_induct` and `equiv_status -assert`.

OpenSTA times the netlist against a virtual clock of 1000 ps, with 100 ps input and output delays,
a 20 ps input transition and an 8 fF load on every output. The run fails on any line of its output
holding `Warning` or `Error`, and when no path is reported.

## Libraries of two functions

ABC refuses a library of fewer than three cell functions. While our Liberty holds only INVx1 and
BUFx8, the script sees ABC refuse it and maps gate for gate with Yosys `cellmatch` instead, which
matches each generic gate to the cell of the same function. The driver says so on stderr. Once
NAND2, AOI22, XOR2 and MAJI are in, `abc -liberty` maps the design, and the 4-bit ripple-carry adder
can be added under tests/cases/map/ beside the chain with no change to the scripts.
