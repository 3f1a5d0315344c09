* three leaves with internal nodes, a continuation line and a capacitor
.subckt tw_core VDD VSS A B C D T0 T1 T2 T3
X0 n1_0 D VDD VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12
+ ps=1.42 w=0.42 l=0.15
X1 B T0 n1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
C0 n1_0 VSS 1.5f
.ends tw_core

.subckt tw_reset VDD VSS RST A D
xp5 A A RST VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15
xinv_n RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15
.ends tw_reset

.subckt tw_schmitt VDD VSS IN OUT
xn1 x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xn2 OUT IN x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends tw_schmitt
