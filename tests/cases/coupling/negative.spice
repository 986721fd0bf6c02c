* negative.spice         A negative capacitor
.subckt cp_dn_stage NBIAS NCAS DN DNB OUT DUM VSS
X0 VSS NBIAS x VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X1 y NCAS x VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.28 as=2.85 ps=20.57 w=10 l=0.5
X2 OUT DN y VSS sky130_fd_pr__nfet_01v8 ad=0.49 pd=3.78 as=0.49 ps=3.78 w=3.5 l=0.15
X3 y DNB DUM VSS sky130_fd_pr__nfet_01v8 ad=0.49 pd=3.78 as=0.49 ps=3.78 w=3.5 l=0.15
Cw0 DN NBIAS -1.5e-15
.ends cp_dn_stage
