* A kit netlist whose second .SUBCKT line lost its name and ports (line 10). Read by tests/kit_errors.rs.
.SUBCKT PM_SMALLINV%A VSS 2 3
c1 2 VSS 0.0123f $X=0 $Y=0
r1 2 3 12.5 $w=1
.ENDS
.SUBCKT SMALLINV_ASAP7_75t_R VSS VDD A Y
MM0 Y N_A_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0 $Y=0
MM1 Y N_A_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0 $Y=0
.ENDS
.SUBCKT
c1 1 2 0.01f
.ENDS
