.include $ROOT/bench/nwell.inc

* bond wires
lvdd sup_src vdd_bond 1n
rvdd vdd_bond vdd_pin 1
lvss gnd_src vss_bond 1n
rvss vss_bond vss_pin 1

* detector and its n-well, their own supply current through vidd
vidd vdd_pin vdd_ip 0
xdut vdd_ip vss_pin det_rst t0 t1 t2 t3 flag_n tripwire
xnwell vdd_ip vss_pin tw_nwell

* flag load
xflag_load flag_n vss_pin vss_pin vdd_pin vdd_pin flag_buf sky130_fd_sc_hd__buf_2
cflag flag_n vss_pin 20f

* search logic on the watched rails
rclk clk_src clk 50
rrst rstn_src rst_n 50
rrearm rearm_src rearm 50
xlogic vdd_pin vss_pin clk rst_n rearm flag_search det_rst t0 t1 t2 t3 done armed armed_valid
+ event_logic tw_search_logic

* the flag reaches the search only while armed_valid is low: through each clearing reset and
* the armed samples after it. A receiver toggled during a burst makes the icarus shim step
* back in time, which voids the run, so no burst falls inside that window.
xflag_mask armed_valid flag_buf vss_pin vss_pin vdd_pin vdd_pin flag_search sky130_fd_sc_hd__and2b_1

* processor flag: flag_n or not done, a kit gate on the watched rails, so it holds with the
* clock stopped and sees the flag that the search is kept from
xevent flag_buf done vss_pin vss_pin vdd_pin vdd_pin event_n sky130_fd_sc_hd__or2b_1
cevent event_n vss_pin 20f
