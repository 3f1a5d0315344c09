.subckt tw_reset VDD VSS RST A D

* diodes into the cell
xmp5 A A RST VDD sky130_fd_pr__pfet_01v8 w=20 l=0.16 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.16 um leaks a tenth of what 0.15 um does, which pulled a down and set standby; 20 um clears a trip held at ss_cold in about 2 ms, wider costs the catch at fs_cold
xmn5 D D RSTB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls d under mp1 until mp3 lifts c; wider costs sensitivity

* rst to rstb
xinvp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ holds mn5's source at vdd once released
xinvn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sinks a tripped d through mn5

* wire loads
cwrstb RSTB VSS 1f
.ends tw_reset
