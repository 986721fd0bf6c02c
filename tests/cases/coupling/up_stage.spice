* up_stage.spice         UP stage with crossed switch gates
.subckt cp_up_stage PBIAS PCAS UP UPB OUT DUM VDD
X0 x PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=1
X1 y PCAS x VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
X2 y UPB OUT VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
X3 y UP DUM VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15
Cw0 UPB PBIAS 4.3543e-15
Cw1 UP PBIAS 0.7677f
Cw2 UPB PCAS 53.3a
Cw3 UP PCAS 4.45e-17
Cw4 PBIAS PCAS 3.6518e-15
.ends cp_up_stage
