.subckt tw_search_logic VDD VSS CLK RST_N REARM FLAG_N DET_RST T0 T1 T2 T3 DONE EVENT_N

* input bridges
* A single threshold at mid-rail leaves no undefined band.
ain [clk rst_n rearm flag_n] [clk_d rst_n_d rearm_d flag_n_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* search logic
* The first node of each list is the most significant bit of the
* module's vector: inputs {clk, rst_n, rearm, flag_n}, outputs
* {det_rst, code[3:0], done, event_n}. The 1 ns delay stands for a
* slow kit flip-flop's clock to output; at 300 ps the Icarus shim reported
* time reversals on flag edges during the search, which void a run.
alogic [clk_d rst_n_d rearm_d flag_n_d] [det_rst_d t3_d t2_d t1_d t0_d done_d event_n_d] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/tw_search.vvp"] delay=1n

* output bridges
aout [det_rst_d t0_d t1_d t2_d t3_d done_d event_n_d] [det_rst_a t0_a t1_a t2_a t3_a done_a event_n_a] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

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
xevent_n event_n_a VSS VSS VDD VDD EVENT_N sky130_fd_sc_hd__buf_2

.ends tw_search_logic
