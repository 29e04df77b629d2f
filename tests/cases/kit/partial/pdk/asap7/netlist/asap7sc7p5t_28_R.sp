* A kit tree that holds only this netlist and one Liberty header.

.subckt PM_TINY_ASAP7_75t_R%A vss 1 2
r1 1 2 1.0
.ends

.subckt TINY_ASAP7_75t_R VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
M1 Y A VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
x_a vss A N_A PM_TINY_ASAP7_75t_R%A
.ends
