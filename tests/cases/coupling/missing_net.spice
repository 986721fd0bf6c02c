* missing_net.spice      DN stage with its DNB gate net gone
.subckt cp_dn_stage NBIAS NCAS DN OUT DUM VSS
X0 VSS NBIAS x VSS sky130_fd_pr__nfet_01v8 w=10 l=1
X1 y NCAS x VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
X2 OUT DN y VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15
Cw0 DN NBIAS 1.5e-15
.ends cp_dn_stage
