# Mapping check

`sta/map` maps a small design onto the cells of the project's Liberty with Yosys, proves the mapped
netlist equal to the design and times it with OpenSTA. It shows that every Liberty we write can be
used by a synthesis and timing flow as it stands.

    sta/map tests/cases/map/chain.v chain build/map/chain liberty/rumble_couple_tt.lib
    sta/map tests/cases/map/adder4.v adder4 build/map/adder4 liberty/rumble_couple_tt.lib

The arguments are the design file, its top module, an output folder and one or more Liberty files.
We keep two designs under tests/cases/map/. The chain is a set of inverter and buffer chains, and
adder4 is a 4-bit ripple-carry adder written as four full adders, which needs the XOR2 and MAJI cells.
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
that join an input port to an output port, as the synthesis of OpenROAD-flow-scripts does. `insbuf`
buffers every connection still written as an assign, so an output bit that flattening joined to a net
of a submodule gets a buffer too (the four `sum` bits of the adder). Every cell of the result must be
a cell of the libraries. A leftover generic gate such as `$_NOT_` means that no library cell has the
function it needs, and the run fails naming it.

The proof reads the Liberty files without `-lib`, so Yosys builds each cell from its `function`. It
then flattens the mapped netlist and proves it against the design with `equiv_make`, `equiv_simple`,
`equiv_induct` and `equiv_status -assert`.

OpenSTA times the netlist against a virtual clock of 1000 ps, with 100 ps input and output delays,
a 20 ps input transition and an 8 fF load on every output. The run fails on any line of its output
holding `Warning` or `Error`, and when no path is reported.

## ABC and cellmatch

Before mapping, the script asks `yosys-abc` whether it takes the first Liberty file. A library of
three or more functions, such as our six cells (INVx1, BUFx8, NAND2, AOI22, XOR2 and MAJI, the
inverting majority), is mapped by `abc -liberty`. On the adder, ABC builds the sums from XOR2 and the
carries from MAJI, with INVx1, NAND2 and AOI22 around them.

ABC refuses a library of fewer than three cell functions, such as our Liberty while it held only
INVx1 and BUFx8. The script then maps gate for gate with Yosys `cellmatch`, which matches each generic
gate to the cell of the same function, and the driver says so on stderr. tests/yosys_map.rs cuts the
committed Liberty down to INVx1 and BUFx8 to keep this path tested.

ABC reads Liberty more strictly than Yosys and OpenSTA do, and two cases stop it:

- A table whose own `index_1` or `index_2` holds a different number of points than its template's.
  yosys-abc fails an assertion in `Scl_LibertyScanTable` while the script asks about the library, so
  every table shape needs a template of its own.
- A library with no inverter. ABC warns that it cannot find the inverter and its mapper crashes, which
  Yosys reports as status B.

## Reading a bus

`sta/read_bus.tcl` reads a bus written by `rumble-couple bus` into OpenSTA and prints `report_net` for each
line. The inputs come from the environment, for example:

    BUS_LIBERTY=liberty/rumble_couple_tt.lib BUS_VERILOG=build/bus/bus5/bus5.v BUS_TOP=bus5 \
        BUS_SPEF=build/bus/bus5/bus5.spef sta -no_init -exit sta/read_bus.tcl

The SPEF lists every coupling capacitor under both of its nets, because OpenSTA adds a coupling only to the
node of the net it is reading. The wire capacitance that `report_net` prints is then the `*D_NET` total.
tests/bus_opensta.rs runs the script on the 2-, 5- and 8-line buses and fails on any warning or on a total
that differs from the SPEF's.

## Timing the delay calculation

`sta/time_bus.tcl` reads a bus as `sta/read_bus.tcl` does, gives each input port its slew and sets one of
OpenSTA's delay calculators. It then clocks `sta::find_delays` with Tcl's `clock microseconds`. That command
builds the timing graph and runs the calculator over every arc and net, and searches no arrival, so the figure
is the delay calculation alone. Last it prints the rise and fall slew at every receiver pin, which shows that
each line was timed:

    BUS_LIBERTY=liberty/rumble_couple_tt.lib BUS_VERILOG=build/bus/bus2/bus2.v BUS_TOP=bus2 \
        BUS_SPEF=build/bus/bus2/bus2.spef BUS_CALCULATOR=arnoldi BUS_SLEWS="in0 20 in1 20" \
        BUS_RECEIVERS="rcv0_0/A rcv1_0/A" sta -no_init -exit sta/time_bus.tcl

`cargo bench --bench delay_bus8` runs it on bus8 with arnoldi and dmp_ceff_elmore, one thread and a fresh
process for every repeat, and fails on any warning, unparsed line or receiver without a slew
(`prove::speed::parse_timing`, tested in tests/prove_speed.rs).

## Reading the SDF

`rumble-couple delay --sdf FILE` writes the calculator's delays as SDF 3.0 once every figure is in. A
run that fails on any net or arc writes no SDF at all. The file has one cell per instance and the
interconnect in the top cell:

| Entry | Value |
| --- | --- |
| driver `IOPATH`, in `COND` where the cell has several inputs | `cell_delay` of the net's rise and fall result |
| `INTERCONNECT` driver pin to receiver pin | stage delay at the receiver pin less `cell_delay` |
| receiver `IOPATH`, in `COND` of its tied side state, where the receiver drives an output port | the Liberty table at the pin's `ramp_slew` and the port load |
| `INTERCONNECT` from an input port or to an output port | 0, because these nets carry no parasitics |

Rise and fall are the edges at the end of the arc, as SDF defines them, so the rise of an inverting
driver comes from its falling input. Each triple holds the grounded value as min, typ and max, in the
Liberty's time unit (`TIMESCALE 1ps` for our library). The receivers are timed with a load of 0.18 fF
(`dcalc::run::PORT_LOAD`, the first load index of our tables) on their output ports, and a ramp slew outside
the receiver's table stops the run with the pin named rather than clamping it. `COND` is written as
`A2 & ~B1 & B2`, which OpenSTA matches to the Liberty's `sdf_cond` ignoring blanks.

`sta/read_sdf.tcl` reads the bus and the SDF, sets the port load on every output and zero input and
output delays against a virtual clock, then prints `report_annotated_delay` with the arcs it did not
annotate and one path per output and edge:

    SDF_LIBERTY=liberty/rumble_couple_tt.lib SDF_VERILOG=build/bus/bus5/bus5.v SDF_TOP=bus5 \
        SDF_SPEF=build/bus/bus5/bus5.spef SDF_FILE=build/bus5.sdf SDF_PORT_LOAD=0.18 \
        sta -no_init -exit sta/read_sdf.tcl

The script prints `== read_verilog` once the Liberty is read, because the kit's files draw warnings of their
own: the timing groups of FAx1 and HAxp5 from an output pin, and MAJIxp5, which ours and the kit's both
define with different groups. `SDF_PORT_LOAD` is in the library's capacitance unit and must equal
`dcalc::run::PORT_LOAD`, as tests/sdf_opensta.rs passes it. That test runs the script on bus2, bus5 and
bus8 and on tests/cases/sdf/mixed8.toml, which has the cells and side states of bus8 on 40 µm lines. It
fails on any warning or error, on an arc that can switch but is not annotated, and on a path whose arrival at
the output differs from the sum of its SDF values by more than 0.001 ps. The values are summed in the
Liberty's time unit, so an SDF whose `TIMESCALE` disagrees with the library fails every path.

Note that OpenSTA counts every timing group of the Liberty as a cell arc, and the SDF annotates only
the one the netlist's ties select. On a multi-input cell the other groups, and the arcs from tied
pins, stay unannotated (43 of 60 cell arcs on mixed8). The test checks that each of them is false
under the ties.

tests/gcd_outside.rs runs the script on the SDF of net `_054_` of the flow's gcd, with the kit's five TT
Liberty files beside ours. There a warning before `== read_verilog` must be one of those two kinds, and none
may follow it, and OpenSTA must annotate the one `IOPATH` and the one `INTERCONNECT` written.

## Min and max through coupled triples

`sdf::of_coupled` writes the same file with the coupled figures of the nets it is given. For a net at one
edge of its line, the driver's `IOPATH` and the `INTERCONNECT` to each receiver pin then read
`(min:typ:max)`, where typ is the quiet delay, max the largest delay with the neighbours switching the other
way and min the smallest with them switching the same way. A figure that is not given keeps the grounded
value in all three places, so with no coupled figures the file is the grounded one byte for byte. A net or
pin that is not in the nets file, a net or pin given twice at one edge, a figure that is not finite, and min
over typ or typ over max by more than 1 fs are errors that name the net, edge and pin.

`sta/coupled_sdf.tcl` reads the bus and such an SDF as `sta/read_sdf.tcl` does. After
`report_annotated_delay` it reports four paths to the output port in `SDF_OUTPUT`, rising and falling, each
with `report_checks -path_delay min` and `-path_delay max`:

    SDF_LIBERTY=liberty/rumble_couple_tt.lib SDF_VERILOG=build/bus/bus3_rc/bus3_rc.v SDF_TOP=bus3_rc \
        SDF_SPEF=build/bus/bus3_rc/bus3_rc.spef SDF_FILE=build/bus3_rc.sdf SDF_PORT_LOAD=0.18 \
        SDF_OUTPUT=out0_0 sta -no_init -exit sta/coupled_sdf.tcl

Under its default analysis type (on_chip_variation) OpenSTA times its min paths with the first figure of
each triple and its max paths with the third. `sdf::opensta::min_max_paths` runs the script and checks the
log with `check_log`. Each arrival must equal the sum of the SDF's min or max figures along its path (the
driver's `IOPATH`, the line's `INTERCONNECT`, the receiver's own `IOPATH` and the port wires) to within
0.0001 of the report's time unit, the last digit both files print. A warning or error line, a missing
section, an unparsed line of a path, a path of the wrong type or edge, and an arc on a path that OpenSTA
left unannotated all fail. tests/sdf_coupled.rs gives line0 of bus3_rc a spread of its own at each edge
and checks the four arrivals at out0_0 against sums worked out by hand, so min and max taken the wrong way
round fail.

## Timing a path

`sta/path.tcl` times one path of tests/cases/path/ as the path writers leave it (netlist, SPEF and our SDF,
with the names of src/path/mod.rs). It reads every Liberty file given, the netlist and the SPEF with
`-coupling_reduction_factor 1`, then takes its delays either from our SDF (`PATH_SDF`) or from one of
OpenSTA's calculators (`PATH_CALCULATOR`), never both. The input port gets an input delay of 0 and its
transition on one edge only, so only that edge has an arrival. The script prints one line per pin asked,
each pin on its own edge, for example:

    PATH_LIBERTY=liberty/rumble_couple_tt.lib PATH_VERILOG=build/paths/NAME/NAME.v PATH_TOP=NAME \
        PATH_SPEF=build/paths/NAME/NAME.spef PATH_SDF=build/paths/NAME/NAME.sdf PATH_INPUT=in \
        PATH_INPUT_EDGE=rise PATH_SLEW_PS=20 PATH_PORT_LOAD=0.18 \
        PATH_PINS="s1/Y:fall s2/A:fall s2/Y:rise end/A:rise" sta -no_init -no_splash -exit sta/path.tcl

Each line reads `pin s2/A fall arrival_ps ARRIVAL slew_ps SLEW`, both in ps.

| Variable | Contents |
| --- | --- |
| `PATH_LIBERTY` | Liberty files, read in order (the first sets the units) |
| `PATH_VERILOG`, `PATH_TOP`, `PATH_SPEF` | the path's netlist, its module and its parasitics |
| `PATH_SDF` or `PATH_CALCULATOR` | our SDF, or dmp_ceff_elmore, dmp_ceff_two_pole, arnoldi or prima |
| `PATH_INPUT`, `PATH_INPUT_EDGE` | the input port (`in`) and its edge |
| `PATH_SLEW_PS` | input transition, ps |
| `PATH_PORT_LOAD` | load on every output port, in the library's capacitance unit |
| `PATH_PINS` | `INSTANCE/PIN:EDGE` for every pin to report |

A pin that has no arrival on its edge reads back as `-INF`, and the script stops with a Tcl error rather
than print it. So a pin asked on the wrong edge, or behind a lumped-C line under dmp_ceff_two_pole, fails
the run.

`prove::path_sta::run_paths` runs the script on many paths and delay sources, at most four OpenSTA
processes at once. It converts the port load from farads with the first Liberty file's
`capacitive_load_unit` and writes each log beside the path's files as `NAME.sta.sdf.log` or
`NAME.sta.CALCULATOR.log`. A missing file or `sta` binary, a non-zero exit, any warning or error line, an
unparsed line, and a pin missing, repeated, not asked or on the wrong edge all fail the run, and every
failed run is listed in one error. tests/path_sta.rs times bus2's first line as a one-stage path, its
input port renamed to `in`, and checks that with our SDF the arrival at `rcv0_0/A` is the sum of the SDF's
values at both edges.
