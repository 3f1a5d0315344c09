codemap core: the analog top at one trim code, aged 1 ms after a clearing reset, one burst
* tools/codemap.py sets the corner lines (process, .temp, vdd), code and hold, and $ROOT.
* hold = 0: the bisection deck of tools/amp_search.py; hold = 1: the settled armed state at the code.

* corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 27
.param vdd=1.8

* the analog top and its blocks
.include $ROOT/bench/nwell.inc
.include $ROOT/spice/tripwire.spice
.include $ROOT/spice/tw_core.spice
.include $ROOT/spice/tw_reset.spice
.include $ROOT/spice/tw_schmitt.spice

.option gmin=1e-15 method=gear reltol=1e-4
.param code=0 hold=0
.param amp=1.0 pol=1
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}

* schedule: supply up at 10 us, reset released at 50 us, code 5 us later, burst 1 ms after release
* The search applies its code half a 100 kHz cycle after each release, code 0 before.
.param f=60e6 th=1e7 trel=50u tcode={trel+5u} tb={trel+1m} tstop={tb+400n}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb={tb}

* supplies through the bond wires
lvdd sup_src vdd_bond 1n
rvdd vdd_bond vdd_pin 1
lvss gnd_src vss_bond 1n
rvss vss_bond vss_pin 1

* reset and code lines through kit buffers on the watched rails
xbrst rst_src vss_pin vss_pin vdd_pin vdd_pin rst sky130_fd_sc_hd__buf_16
xbt0 t0_src vss_pin vss_pin vdd_pin vdd_pin t0 sky130_fd_sc_hd__buf_2
xbt1 t1_src vss_pin vss_pin vdd_pin vdd_pin t1 sky130_fd_sc_hd__buf_2
xbt2 t2_src vss_pin vss_pin vdd_pin vdd_pin t2 sky130_fd_sc_hd__buf_2
xbt3 t3_src vss_pin vss_pin vdd_pin vdd_pin t3 sky130_fd_sc_hd__buf_2

xdut vdd_pin vss_pin rst t0 t1 t2 t3 flag_n tripwire
xnwell vdd_pin vss_pin tw_nwell

* flag load
xflag_load flag_n vss_pin vss_pin vdd_pin vdd_pin flag_buf sky130_fd_sc_hd__buf_2
cflag flag_n vss_pin 20f

.if (hold == 0)

* power-up, then vss gets a quarter of the burst 10 ns later
* The ramp starts at 50 mV because ngspice finds no operating point with every node at 0 V at ss, -40 C.
vsup sup_src ring pwl(0 50m 10u {vdd})
vring ring 0 dc 0 sin(0 {pol*source_amp} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {pol*source_amp/4} {f} {tb+10n} {th} 0)

* clearing reset, 40 us at full supply
vrst rst_src 0 pwl(0 50m 10u {vdd} {trel} {vdd} {trel+1n} 0)
vt0 t0_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b0*vdd})
vt1 t1_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b1*vdd})
vt2 t2_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b2*vdd})
vt3 t3_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b3*vdd})

* fine steps through the burst
* Each corner of this pulse is a breakpoint, 0.25 ns apart. A pulse of zero width gives
* ngspice no breakpoints after its first period, so the width is not zero.
vfine fine 0 pulse(0 1 {tb-5n} 0.25n 0.25n 0.25n 1n 400)
rfine fine 0 1meg

.save v(flag_n) v(vdd_pin) v(vss_pin) v(rst) v(t0) v(t3) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d)
.tran 1n {tstop} 0 100n

.else

* settled: supplies at dc, reset low, the code applied throughout
vsup sup_src 0 {vdd}
vgnd gnd_src 0 0
vrst rst_src 0 0
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}

* operating point from the armed state, then 10 ms from it
* Newton gets 1000 iterations from the guess: gmin stepping, which the default 100 can hand it
* to, loses the guess and finds the tripped state at fs_cold. A 500 ns step is coarse, but no
* edge or burst falls in this run.
.option itl1=1000
.nodeset v(xdut.a)={vdd} v(xdut.b)=0 v(xdut.c)={vdd} v(xdut.d)=0
.save v(flag_n) v(vdd_pin) v(vss_pin) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d)
.tran 500n 10m 0 500n

.endif

.control
echo "tb = $&tb"
.endc
.end
