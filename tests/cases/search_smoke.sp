search logic smoke test in ngspice with the kit buffers

.param vdd=1.8
.param trip_code=9
.param trip_delay=2u
.param period=10u
.param rst_time=13u
.param rearm_time=85u
.param rearm_after=693u
.param rearm_width=20u
.param event_time=865u
.param clock_cycles=86
.param tstop=875u
.csparam tstop={tstop}

.lib $PDK_ROOT/sky130A/libs.tech/combined/continuous/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/bench/tw_search_logic.inc
.temp 27

vdd vdd 0 1.8
vss vss 0 0

* bench drivers
* schedule: rising clock edges at 10.5 ns + n periods, the last at 850 us;
* rst_n is low at the first two and rises between edges, so done rises by
* 635 us and armed_valid by 690 us at the latest; the first rearm falls inside
* every search, the second spans two edges after every verdict: read at 700 us
* and 710 us, taken at 720 us, det_rst up at 730 us, its own verdict at 830 us.
vclk clk_source 0 pulse(0 1.8 10n 1n 1n {period / 2 - 1n} {period} {clock_cycles})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {rst_time} 0 {rst_time + 1n} 1.8)
rrst rst_source rst_n 50
vrearm rearm_source 0 pwl(0 0 {rearm_time} 0 {rearm_time + 1n} 1.8 {rearm_time + rearm_width} 1.8
+ {rearm_time + rearm_width + 1n} 0 {rearm_after} 0 {rearm_after + 1n} 1.8 {rearm_after + rearm_width} 1.8
+ {rearm_after + rearm_width + 1n} 0)
rrearm rearm_source rearm 50
vevent event 0 pwl(0 0 {event_time} 0 {event_time + 1n} 1.8)

xlogic vdd vss clk rst_n rearm flag_n det_rst t0 t1 t2 t3 done armed armed_valid event_n tw_search_logic
cload_det_rst det_rst 0 20f
cload_t0 t0 0 20f
cload_t1 t1 0 20f
cload_t2 t2 0 20f
cload_t3 t3 0 20f

* detector stand-in
* Once released at a code of trip_code or above, the cell fails its hold
* window trip_delay later; the flag stays low until the next reset pulse.
* age ramps linearly; its 1 T leak delays a 15 us trip by under 1 ns.
bcode code 0 v=(v(t0) > 0.9 ? 1 : 0) + (v(t1) > 0.9 ? 2 : 0) + (v(t2) > 0.9 ? 4 : 0) + (v(t3) > 0.9 ? 8 : 0)
bage 0 age i=v(det_rst) > 0.9 ? -v(age) / 1k : ((time > 0 && v(code) > trip_code - 0.5 && v(age) < 2) ? 1p / trip_delay : 0)
cage age 0 1p
rage age 0 1t
bflag flag_source 0 v=(v(age) > 1 || v(event) > 0.9) ? 0 : 1.8
rflag flag_source flag_n 1k
cflag flag_n 0 1p

.save clk rst_n rearm flag_n det_rst t0 t1 t2 t3 done armed armed_valid event_n
.control
set num_threads=1
* the 50 ns maximum step places a trip within 50 ns; edges get breakpoints
tran 1u $&tstop 0 50n
set wr_singlescale
set wr_vecnames
wrdata search_smoke.txt v(clk) v(rst_n) v(rearm) v(flag_n) v(det_rst) v(t0) v(t1) v(t2) v(t3) v(done) v(armed) v(armed_valid) v(event_n)
.endc
.end
