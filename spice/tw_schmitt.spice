.subckt tw_schmitt VDD VSS IN OUT

* p stack: weak, so in pulls out low just above vtn
xmp1 UPPER IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: high |vtp|, nA when tripped
xmp2 OUT IN UPPER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near-long |vtp|, small gate on in
xmp3 VSS OUT UPPER VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets vil; not minimum, low hot leakage

* n stack: minimum length, most current per gate area on in
xmn2 OUT IN LOWER VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ flag load down in 4.3 ns at ss_cold
xmn1 LOWER IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x mn2: outpulls mn3, low vih
xmn3 VDD OUT LOWER VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin: least lift of vih

* wire loads
cwupper UPPER VSS 1f
cwlower LOWER VSS 1f
.ends tw_schmitt
