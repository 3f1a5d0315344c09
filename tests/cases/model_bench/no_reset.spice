* the reset unit is missing
.subckt tw_core VDD VSS A B C D T0 T1 T2 T3
X0 n1_0 D VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tw_core

.subckt tw_schmitt VDD VSS IN OUT
xn1 x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tw_schmitt
