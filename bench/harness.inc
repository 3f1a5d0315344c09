* bond wires
lvdd sup_src vdd_bond 1n
rvdd vdd_bond vdd_pin 1
lvss gnd_src vss_bond 1n
rvss vss_bond vss_pin 1

* detector, its own supply current through vidd
vidd vdd_pin vdd_ip 0
xdut vdd_ip vss_pin det_rst t0 t1 t2 t3 flag_n tripwire

* flag load
xflag_load flag_n vss_pin vss_pin vdd_pin vdd_pin flag_buf sky130_fd_sc_hd__buf_2
cflag flag_n vss_pin 20f

* search logic on the watched rails
rclk clk_src clk 50
rrst rstn_src rst_n 50
rrearm rearm_src rearm 50
xlogic vdd_pin vss_pin clk rst_n rearm flag_search det_rst t0 t1 t2 t3 done event_n tw_search_logic

* the flag reaches the search only until done and, after it, while det_rst is high (a rearm
* ends once the flag reads high): a receiver toggled by supply ringing makes the icarus shim
* step back in time, which voids the run, and no burst falls inside a reset
xflag_gate det_rst done vss_pin vss_pin vdd_pin vdd_pin flag_shut sky130_fd_sc_hd__and2b_1
xflag_mask flag_shut flag_buf vss_pin vss_pin vdd_pin vdd_pin flag_search sky130_fd_sc_hd__and2b_1
cevent event_n vss_pin 20f
