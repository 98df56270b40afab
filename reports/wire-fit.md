# Wire cross-sections fitted to the OpenRCX rules

Written by `rumble-couple wires` (src/wire/report.rs) at commit 457d3b89561f8d0741557213859fca617c297de9 from these kit files:

- technology LEF `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef`
- the flow's layer RC `/opt/orfs/flow/platforms/asap7/setRC.tcl`
- OpenRCX pattern rules `/opt/orfs/flow/platforms/asap7/rcx_patterns.rules`
- cell netlists with PEX `/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp`

## Model

Every line of a bus is a rectangle in one uniform dielectric over a ground plane, which stands for the top of the layer below. The capacitance matrix comes from a method-of-moments solve. The surface charge on the four sides of each line is constant on each of 12 panels per side, graded finer towards the corners, and the plane enters by images. The potential of each panel is the closed-form integral of the log kernel, the self term included.

For each layer we fit two numbers to its OVER pattern: the height h of the wire bottom above the plane, and the relative permittivity eps_r. C scales with eps_r, so for a given h the least-squares eps_r has a closed form. h is bracketed on a geometric grid of 13 points from 0.004 to 0.4 µm and narrowed by golden-section steps until the bracket is below 0.0001 µm. The fit minimises the sum of squared relative residuals of Cc and Cg over every rule row.

The pattern of a row is the measured line with 2 lines on each side at the row's spacing, all at minimum width. On the fitted M2 section at minimum pitch, a third neighbour each side moves the middle line's C by +0.03 % and its Cc by -0.11 %, and doubling the panels moves them by +0.04 % and +0.04 %. No plane is placed above the wire, because the OVER patterns have nothing above it.

## Reading the rules

A row of a pattern gives, per side of the wire, the coupling Cc to the neighbour at that spacing and that side's share of the ground capacitance. A line between two neighbours at spacing s therefore has Cg = 2 ground(s) and Cc = coupling(s) to each. Rows with coupling 0 lie past the rules' coupling cut-off, and their ground holds that side's coupling as well, so we compare them with the whole C of the model line. OpenRCX couples a wire to its nearest neighbours only, so the model's coupling to farther lines counts as ground in the comparison (Cg = C - 2 Cc).

The fit supports the per-side reading. Read per wire instead, with Cg = ground(s), the same fit leaves these residuals:

| Layer | Reading | h (µm) | eps_r | RMS residual | Worst residual |
|---|---|---|---|---|---|
| M2 | per side | 0.0452 | 3.657 | 4.7 % | -17.1 % |
| M2 | per wire | 0.1367 | 2.733 | 14.1 % | +22.8 % |
| M3 | per side | 0.0427 | 3.880 | 8.1 % | +16.3 % |
| M3 | per wire | 0.1141 | 2.847 | 17.4 % | +25.6 % |

## M2

| Quantity | Value | Source |
|---|---|---|
| Minimum width | 0.018 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:137` |
| Minimum spacing | 0.018 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:138` |
| Track pitch | 0.036 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:150` |
| Thickness | 0.036 µm | `/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp:49183` |
| Resistance at minimum width | 46.23 Ω/µm | `/opt/orfs/flow/platforms/asap7/setRC.tcl:4` (kΩ/µm) |
| setRC capacitance | 184.54 aF/µm | `/opt/orfs/flow/platforms/asap7/setRC.tcl:4` (fF/µm) |
| Height above M1 (fitted) | 0.0452 µm | Metal 2 OVER 1, `/opt/orfs/flow/platforms/asap7/rcx_patterns.rules:403` |
| eps_r (fitted) | 3.657 | Metal 2 OVER 1 |

The fit took 13 grid points and 12 golden-section steps.

| Spacing (µm) | Cc rule (aF/µm) | Cc model | Cc residual | Cg rule (aF/µm) | Cg model | Cg residual | Ground + coupling per side, rule |
|---|---|---|---|---|---|---|---|
| 0.018 | 87.19 | 90.05 | +3.3 % | 37.74 | 40.56 | +7.5 % | 106.06 |
| 0.036 | 47.99 | 48.47 | +1.0 % | 48.38 | 49.84 | +3.0 % | 72.18 |
| 0.045 | 38.59 | 39.24 | +1.7 % | 54.77 | 54.10 | -1.2 % | 65.97 |
| 0.054 | 32.32 | 32.76 | +1.3 % | 59.03 | 58.02 | -1.7 % | 61.84 |
| 0.063 | 27.85 | 27.93 | +0.3 % | 62.07 | 61.59 | -0.8 % | 58.88 |
| 0.072 | 24.49 | 24.18 | -1.3 % | 64.36 | 64.81 | +0.7 % | 56.67 |
| 0.081 | cut-off | (21.18) | | C 132.82 | C 110.07 | -17.1 % | 66.41 |
| 0.09 | cut-off | (18.72) | | C 109.29 | C 107.79 | -1.4 % | 54.64 |
| 0.108 | cut-off | (14.96) | | C 106.59 | C 104.74 | -1.7 % | 53.29 |
| 0.144 | cut-off | (10.17) | | C 103.95 | C 101.76 | -2.1 % | 51.98 |
| 0.18 | cut-off | (7.34) | | C 97.44 | C 100.50 | +3.1 % | 48.72 |
| 0.216 | cut-off | (5.52) | | C 98.54 | C 99.90 | +1.4 % | 49.27 |

Past the cut-off the Cg columns hold the whole C of the line, and the model's Cc is shown in parentheses. The worst residual is -17.1 % (C past the cut-off at 0.081 µm), and the RMS over all residuals is 4.7 %.

Per side, ground plus coupling should fall as the neighbour moves away, but in the rules it rises over the row before at 0.081 µm (+17.2 %) and 0.216 µm (+1.1 %).

The middle line of a 5-line bus at minimum pitch, against the setRC.tcl capacitance, which comes from a correlation over routed designs:

| Quantity | aF/µm | Against setRC |
|---|---|---|
| Cg + 2 Cc to the nearest lines | 210.77 | +14.2 % |
| C with every neighbour | 220.67 | +19.6 % |
| setRC.tcl | 184.54 | |

Even and odd mode per line of the same bus (thesis sections 2.4.2.3 and 3.1.1). C_even is Cg, with every line at the same voltage, and C_odd is Cg + 2 ΣCc, with every other line switching against it:

| Line | C_even (aF/µm) | C_odd (aF/µm) |
|---|---|---|
| 1 | 60.75 | 264.01 |
| 2 | 31.74 | 409.28 |
| 3 | 30.66 | 410.67 |
| 4 | 31.74 | 409.28 |
| 5 | 60.75 | 264.01 |

## M3

| Quantity | Value | Source |
|---|---|---|
| Minimum width | 0.018 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:204` |
| Minimum spacing | 0.018 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:205` |
| Track pitch | 0.036 µm | `/opt/orfs/flow/platforms/asap7/lef/asap7_tech_1x_201209.lef:202` |
| Thickness | 0.036 µm | `/opt/pdk/asap7/netlist/asap7sc7p5t_28_R.sp:49183`, M2's, as no cell has a wire on M3 |
| Resistance at minimum width | 36.33 Ω/µm | `/opt/orfs/flow/platforms/asap7/setRC.tcl:5` (kΩ/µm) |
| setRC capacitance | 153.96 aF/µm | `/opt/orfs/flow/platforms/asap7/setRC.tcl:5` (fF/µm) |
| Height above M2 (fitted) | 0.0427 µm | Metal 3 OVER 2, `/opt/orfs/flow/platforms/asap7/rcx_patterns.rules:849` |
| eps_r (fitted) | 3.880 | Metal 3 OVER 2 |

The fit took 13 grid points and 12 golden-section steps.

| Spacing (µm) | Cc rule (aF/µm) | Cc model | Cc residual | Cg rule (aF/µm) | Cg model | Cg residual | Ground + coupling per side, rule |
|---|---|---|---|---|---|---|---|
| 0.018 | 89.60 | 95.20 | +6.2 % | 38.55 | 44.30 | +14.9 % | 108.88 |
| 0.036 | 50.52 | 50.99 | +0.9 % | 47.09 | 54.76 | +16.3 % | 74.07 |
| 0.045 | 41.31 | 41.17 | -0.4 % | 67.96 | 59.50 | -12.5 % | 75.29 |
| 0.054 | 35.18 | 34.29 | -2.5 % | 71.41 | 63.82 | -10.6 % | 70.88 |
| 0.063 | 30.79 | 29.17 | -5.3 % | 73.87 | 67.74 | -8.3 % | 67.73 |
| 0.072 | 24.55 | 25.20 | +2.6 % | 70.64 | 71.26 | +0.9 % | 59.87 |
| 0.081 | cut-off | (22.03) | | C 117.44 | C 118.47 | +0.9 % | 58.72 |
| 0.09 | cut-off | (19.44) | | C 115.59 | C 116.13 | +0.5 % | 57.80 |
| 0.108 | cut-off | (15.49) | | C 112.82 | C 113.03 | +0.2 % | 56.41 |
| 0.144 | cut-off | (10.48) | | C 125.84 | C 110.02 | -12.6 % | 62.92 |
| 0.18 | cut-off | (7.53) | | C 102.43 | C 108.77 | +6.2 % | 51.22 |
| 0.216 | cut-off | (5.65) | | C 119.34 | C 108.18 | -9.4 % | 59.67 |

Past the cut-off the Cg columns hold the whole C of the line, and the model's Cc is shown in parentheses. The worst residual is +16.3 % (Cg at 0.036 µm), and the RMS over all residuals is 8.1 %.

Per side, ground plus coupling should fall as the neighbour moves away, but in the rules it rises over the row before at 0.045 µm (+1.7 %), 0.144 µm (+11.5 %) and 0.216 µm (+16.5 %).

The middle line of a 5-line bus at minimum pitch, against the setRC.tcl capacitance, which comes from a correlation over routed designs:

| Quantity | aF/µm | Against setRC |
|---|---|---|
| Cg + 2 Cc to the nearest lines | 224.45 | +45.8 % |
| C with every neighbour | 234.71 | +52.5 % |
| setRC.tcl | 153.96 | |

Even and odd mode per line of the same bus (thesis sections 2.4.2.3 and 3.1.1). C_even is Cg, with every line at the same voltage, and C_odd is Cg + 2 ΣCc, with every other line switching against it:

| Line | C_even (aF/µm) | C_odd (aF/µm) |
|---|---|---|
| 1 | 66.38 | 280.81 |
| 2 | 35.17 | 433.93 |
| 3 | 34.05 | 435.36 |
| 4 | 35.17 | 433.93 |
| 5 | 66.38 | 280.81 |

## Check against the thesis

Table 5 of the Durham thesis (Characterisation of crosstalk defects in submicron CMOS VLSI interconnects, section 2.4.2.5) gives, by Matthaei's method, the capacitance matrix of 8 lines 1 µm wide and 1 µm apart, 0.7 µm thick and 0.7 µm above the plane. We solve the same section with eps_r 3.9 of SiO2, which the ratios do not depend on. Line 1 is at the edge.

| Quantity | Thesis | Model |
|---|---|---|
| C13 / C12 | 0.0869 | 0.0865 |
| C14 / C12 | 0.0376 | 0.0374 |
| C12 for 1 cm at eps_r 3.9 | 407.95 fF | 410.57 fF |
