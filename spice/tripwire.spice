.subckt tripwire VDD VSS RST T0 T1 T2 T3 FLAG_N
xcore VDD VSS A B C D T0 T1 T2 T3 tw_core
xreset VDD VSS RST A D tw_reset
xflag VDD VSS B FLAG_N tw_schmitt
.ends tripwire
