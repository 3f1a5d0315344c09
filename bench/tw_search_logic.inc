.subckt tw_search_logic VDD VSS CLK RST_N REARM FLAG_N DET_RST T0 T1 T2 T3 DONE ARMED ARMED_VALID EVENT_N

* the pin rails as the flip-flops see them
* A 1 ns filter stands for their local decoupling. Read without it, the reference closed a loop
* through det_rst's buf_16 and the bond wire on VSS, and the time step collapsed at the first
* output edge.
rvdd_ref VDD vdd_ref 1k
cvdd_ref vdd_ref 0 1p
rvss_ref VSS vss_ref 1k
cvss_ref vss_ref 0 1p

* input bridges, against the middle of the pin rails
* The logic stands for flip-flops on the watched rails, so each input is read against
* (VDD + VSS) / 2 of the pins; a ground-referenced bridge under a VSS bounce gave the cell a
* false reset. The threshold stays at least 0.4 V over VSS: on the power-up ramp a gate output
* at half a 0.2 V supply made the bridge chatter until the time step collapsed. A single
* threshold leaves no undefined band.
bclk clk_rel 0 v=v(CLK)-v(vss_ref)-max(0.5*(v(vdd_ref)-v(vss_ref)),0.4)
brst_n rst_n_rel 0 v=v(RST_N)-v(vss_ref)-max(0.5*(v(vdd_ref)-v(vss_ref)),0.4)
brearm rearm_rel 0 v=v(REARM)-v(vss_ref)-max(0.5*(v(vdd_ref)-v(vss_ref)),0.4)
bflag_n flag_n_rel 0 v=v(FLAG_N)-v(vss_ref)-max(0.5*(v(vdd_ref)-v(vss_ref)),0.4)
ain [clk_rel rst_n_rel rearm_rel flag_n_rel] [clk_d rst_n_d rearm_d flag_n_d] input_bridge
.model input_bridge adc_bridge in_low=0 in_high=0 rise_delay=50p fall_delay=50p

* search logic
* The first node of each list is the most significant bit of the
* module's vector: inputs {clk, rst_n, rearm, flag_n}, outputs
* {det_rst, code[3:0], done, armed, armed_valid, event_n}. The 1 ns delay stands for a
* slow kit flip-flop's clock to output; at 300 ps the Icarus shim reported
* time reversals on flag edges during the search, which void a run.
alogic [clk_d rst_n_d rearm_d flag_n_d] [det_rst_d t3_d t2_d t1_d t0_d done_d armed_d armed_valid_d event_n_d]
+ search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tw_search.vvp"] delay=1n

* output bridges, a share of the pin rails
* Each output is a level from 0 to 1, carried onto the pins as VSS plus that share of VDD - VSS.
* The registers are unknown from power-up until the qualified reset; they are taken as low, as
* an unknown at half the rail put the kit gates after them at their threshold and the time step
* collapsed.
aout [det_rst_d t0_d t1_d t2_d t3_d done_d armed_d armed_valid_d event_n_d]
+ [det_rst_s t0_s t1_s t2_s t3_s done_s armed_s armed_valid_s event_n_s] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0 input_load=1f t_rise=200p t_fall=200p
bdet_rst det_rst_a 0 v=v(vss_ref)+v(det_rst_s)*(v(vdd_ref)-v(vss_ref))
bt0 t0_a 0 v=v(vss_ref)+v(t0_s)*(v(vdd_ref)-v(vss_ref))
bt1 t1_a 0 v=v(vss_ref)+v(t1_s)*(v(vdd_ref)-v(vss_ref))
bt2 t2_a 0 v=v(vss_ref)+v(t2_s)*(v(vdd_ref)-v(vss_ref))
bt3 t3_a 0 v=v(vss_ref)+v(t3_s)*(v(vdd_ref)-v(vss_ref))
bdone done_a 0 v=v(vss_ref)+v(done_s)*(v(vdd_ref)-v(vss_ref))
barmed armed_a 0 v=v(vss_ref)+v(armed_s)*(v(vdd_ref)-v(vss_ref))
barmed_valid armed_valid_a 0 v=v(vss_ref)+v(armed_valid_s)*(v(vdd_ref)-v(vss_ref))
bevent_n event_n_a 0 v=v(vss_ref)+v(event_n_s)*(v(vdd_ref)-v(vss_ref))

* kit drivers
* det_rst drives mp5 against mn4 while a tripped cell clears, and a at most follows it less
* mp5's threshold. At ss_cold a buf_8 sagged to 1.43 V, where a rearm did not clear a trip in
* 2 ms, and a buf_12 to 1.50 V, where it took 1.3 ms; det_rst gets a buf_16.
xdet_rst det_rst_a VSS VSS VDD VDD DET_RST sky130_fd_sc_hd__buf_16
xt0 t0_a VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_2
xt1 t1_a VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_2
xt2 t2_a VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_2
xt3 t3_a VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xarmed armed_a VSS VSS VDD VDD ARMED sky130_fd_sc_hd__buf_2
xarmed_valid armed_valid_a VSS VSS VDD VDD ARMED_VALID sky130_fd_sc_hd__buf_2
xevent_n event_n_a VSS VSS VDD VDD EVENT_N sky130_fd_sc_hd__buf_2

.ends tw_search_logic
