.subckt tw_core VDD VSS A B C D T0 T1 T2 T3

* n stacks: the published widths, outer 2x inner
* Wide devices are split into the halves the layout draws around the inner device, so the
* schematic uses the model bins of the drawn fingers.
* Long inner devices keep the hold side weak; 0.5 um fingers of mn1 sat in a narrow-width
* bin whose higher vtn lost the 1.5 V catch at fs_cold.
xmn1a VDD D B VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trip side: short, pulls b up as d rises with vdd
xmn1b VDD D B VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2a B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 um: weak hold on b, large gate keeps a with vss
xmn2b B A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3a VDD C A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 8 um follower: a falls behind vdd on a step; at 4 um the held trip at ss_cold was not rearmed
xmn3b VDD C A VSS sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn4a A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.6 um: pulls a down harder once b lifts; shorter, mp5 no longer clears a trip held at ss_cold
xmn4b A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p stacks: three times the published widths
* Wider p devices carry d and c with vdd, which the cold corners need to catch 1.5 V.
* The outer halves are single 9 um fingers, in the widest model bin, as drawn. A third wider
* again, the d side lost the armed state at sf_hot and the c side moved the search's first
* failing code at ff_hot to 3, where the kept code 1 did not hold.
xmp1a D C VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ long: mn5 pulls d under it in reset, low leakage at ff_hot; its wide drain still carries d with vdd
xmp1b D C VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmp2a VSS B D VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ short: keeps the settled d low against mp1
xmp2b VSS B D VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.2 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmp3a C D VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 16 um: its large gate couples d to vdd (the fs_cold margin), little leakage
xmp3b C D VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmp4a VSS A C VDD sky130_fd_pr__pfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 0.2 um: lowest |vtp| that still holds at ff_hot
xmp4b VSS A C VDD sky130_fd_pr__pfet_01v8 w=9 l=0.2 ad=2.61 as=2.61 pd=18.58 ps=18.58

* bit inverters for the mp1 leg switches
xinvp0 T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn0 T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp1 T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn1 T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp2 T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn2 T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp3 T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvn3 T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* legs: 2^k minimum-width units beside mn1, mn4, mp1 and mp4, each leg with one series switch
* Units at minimum width keep the legs' gate load and leakage off the bare cell, which alone must
* catch wherever no code fails. Switches at 0.5 um cut their off leakage, which at ff_hot otherwise
* lifts d until code 0 no longer holds. The mn4, mp1 and mp4 legs switch on the rail side. The mn1
* legs switch on the node side: a rail-side switch leaves the node between switch and units hanging
* on b through the units whenever d rises, and that node drained b on the second ringing peak at
* fs_cold. Their units' drains sit at vdd, so the node side only ever holds d less a threshold.
* leg 0: 1 unit on each outer device
xun1_0_0 VDD D N1_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1_0 N1_0 T0 B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_0_0 A B N4_0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4_0 N4_0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1_0 P1_0 T0B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup1_0_0 D C P1_0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_0_0 P4_0 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4_0 P4_0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg 1: 2 units on each outer device
xun1_1_0 VDD D N1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_1_1 VDD D N1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1_1 N1_1 T1 B VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xun4_1_0 A B N4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_1_1 A B N4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4_1 N4_1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp1_1 P1_1 T1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xup1_1_0 D C P1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_1_1 D C P1_1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_1_0 P4_1 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_1_1 P4_1 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4_1 P4_1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* leg 2: 4 units on each outer device
xun1_2_0 VDD D N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_2_1 VDD D N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_2_2 VDD D N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_2_3 VDD D N1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1_2 N1_2 T2 B VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xun4_2_0 A B N4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_2_1 A B N4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_2_2 A B N4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_2_3 A B N4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4_2 N4_2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsp1_2 P1_2 T2B VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xup1_2_0 D C P1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_2_1 D C P1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_2_2 D C P1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_2_3 D C P1_2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_2_0 P4_2 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_2_1 P4_2 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_2_2 P4_2 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_2_3 P4_2 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4_2 P4_2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* leg 3: 8 units on each outer device
xun1_3_0 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_1 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_2 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_3 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_4 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_5 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_6 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun1_3_7 VDD D N1_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1_3 N1_3 T3 B VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xun4_3_0 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_1 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_2 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_3 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_4 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_5 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_6 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xun4_3_7 A B N4_3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn4_3 N4_3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsp1_3 P1_3 T3B VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xup1_3_0 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_1 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_2 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_3 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_4 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_5 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_6 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_3_7 D C P1_3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_0 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_1 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_2 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_3 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_4 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_5 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_6 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_3_7 P4_3 A C VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp4_3 P4_3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends tw_core
