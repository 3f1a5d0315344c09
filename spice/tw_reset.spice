.subckt tw_reset VDD VSS RST A D

* diodes into the cell
xmp5 A A RST VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lifts a in the reset cycle; its width sets the release level of a
xmn5 D D RSTB VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets d against mp1 and its legs; short, so d is left near vtn

* rst to rstb
xinvp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives mn5 source, 8 um wide
xinvn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwrstb RSTB VSS 1f
.ends tw_reset
