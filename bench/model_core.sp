model core: the analog top started from its aged node levels, one damped burst
.include $ROOT/bench/nwell.inc
.include $ROOT/spice/tripwire.spice

.param amp=1.0 pol=1
.param f=60e6 th=1e7 tb=150n tstop={tb+500n}
.param code=0
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.csparam tb={tb}

* supplies through the bond wires, vss gets a quarter of the burst 10 ns later
vsup sup_src ring {vdd}
vring ring 0 dc 0 sin(0 {pol*source_amp} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {pol*source_amp/4} {f} {tb+10n} {th} 0)
lvdd sup_src vdd_bond 1n
rvdd vdd_bond vdd_pin 1
lvss gnd_src vss_bond 1n
rvss vss_bond vss_pin 1

* reset low and the kept code, through the drivers of the search
vrst rst_src 0 0
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}
xdet_rst rst_src vss_pin vss_pin vdd_pin vdd_pin det_rst sky130_fd_sc_hd__buf_16
xt0 t0_src vss_pin vss_pin vdd_pin vdd_pin t0 sky130_fd_sc_hd__buf_2
xt1 t1_src vss_pin vss_pin vdd_pin vdd_pin t1 sky130_fd_sc_hd__buf_2
xt2 t2_src vss_pin vss_pin vdd_pin vdd_pin t2 sky130_fd_sc_hd__buf_2
xt3 t3_src vss_pin vss_pin vdd_pin vdd_pin t3 sky130_fd_sc_hd__buf_2

xdut vdd_pin vss_pin det_rst t0 t1 t2 t3 flag_n tripwire
xnwell vdd_pin vss_pin tw_nwell

* flag load
xflag_load flag_n vss_pin vss_pin vdd_pin vdd_pin flag_buf sky130_fd_sc_hd__buf_2
cflag flag_n vss_pin 20f

.save v(flag_n) v(vdd_pin) v(vss_pin) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d)

* The run is short, so a 0.25 ns maximum step holds throughout: a quarter of the points
* that breakpoints every 0.25 ns give, since each breakpoint restarts the step small.
.tran 0.25n {tstop} 0 0.25n

.control
echo "tb = $&tb"
.endc
.end
