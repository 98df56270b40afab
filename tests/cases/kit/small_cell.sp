* A made-up two-level cell in the kit netlist's style (Calibre xACT: a PM_ subckt of parasitics, then the
* cell that calls it). Read by tests/kit_errors.rs as a well-formed kit netlist.
.SUBCKT PM_SMALLINV%A VSS 2 3
c1 2 VSS 0.0123f $X=0 $Y=0
r1 2 3 12.5 $w=1
.ENDS
.SUBCKT SMALLINV_ASAP7_75t_R VSS VDD A Y
MM0 Y N_A_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0 $Y=0
MM1 Y N_A_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0 $Y=0
x_PM_SMALLINV%A VSS A N_A_M0_g PM_SMALLINV%A
.ENDS
