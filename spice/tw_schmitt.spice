.subckt tw_schmitt VDD VSS IN OUT

* p1: supply of the input stage, one nmos threshold below vdd like b when tripped,
* so the p stack on in is off while b is high and the tripped state draws almost nothing.
xmn2 VDD VDD P1 VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long and wide: low vtn, p1 up at ss_cold
xmn3 VDD OUT P1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ armed only: stiffens p1, hysteresis

* input stage. The p devices sit in their own n-well tied to p1: without body effect
* they still conduct at ss_cold, where p1 is only about 1 v.
xmn1 X IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, short: trips below vtn at fs_cold
xmp1 U IN P1 P1 sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.18 um: weak at fs_cold, on at ss_cold
xmp2 X IN U P1 sky130_fd_pr__pfet_01v8 w=0.6 l=0.18 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ stacked: u is the feedback node
xmp3 VSS X U P1 sky130_fd_pr__pfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pulls u down when tripped: lowers vil

* restoring inverters to full swing
xmp4 Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.35 um: little leakage with x at p1
xmn4 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switches with x near 0.6 v at ss_cold
xmp5 OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.35 um: low leakage at ff_hot when tripped
xmn5 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flag load down in 0.2 ns at ss_cold

* wire loads
cwp1 P1 VSS 3f $ with the p1 n-well
cwu U VSS 0.5f
cwx X VSS 1f
cwy Y VSS 1f
.ends tw_schmitt
