.subckt tw_reset VDD VSS RST A D

* diodes into the cell
xmp5 A A RST VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 um: arms the cell from its power-up state at ss_cold within the search; against a b pumped above vdd at ss_cold it lifts a only to under 0.3 v, below mn2's threshold
xmn5 D D RSTB VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls d under mp1 until mp3 lifts c; wider costs sensitivity

* rst to rstb
xinvp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ holds mn5's source at vdd once released
xinvn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ sinks a tripped d through mn5

* wire loads
cwrstb RSTB VSS 1f
.ends tw_reset
