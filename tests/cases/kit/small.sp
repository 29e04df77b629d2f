* A small PEX-style netlist for the cell extraction tests.

.subckt UNUSED a b
r1 a b 1.0
.ends

.subckt PM_TOP%C vss 1 2
c1 1 vss 0.001f
r1 1 2 0.5
.ends

.subckt PM_TOP%A vss 1 2 3
c1 1 vss 0.002f $X=0.1 $Y=0.1
r1 1 2 3.0 $w=2.2e-08
+ $l=3e-08
.ends

.subckt PM_TOP%B vss 1 2
x_inner vss 1 2 PM_TOP%C
.ends

.subckt OTHER VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt TOP VSS VDD A Y
*
* A A
*
M0 D G S B nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.1
+ $Y=0.2
m1 D G VSS VSS pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 D G VSS VSS nmos_rvt W=2.7e-08 nfin=1 L=2e-08
x_b vss N_M2_d N_M1_d PM_TOP%B
x_a vss A
+ N_M0_g PM_TOP%A
cc_1 N_M0_g N_M2_d 0.0001f
.ends
