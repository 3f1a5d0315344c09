rearm: power-up ramp, search, a 1.5 V trip, rearm and a 10 us hold
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

.param f=60e6 th=1e7 tb=16u tr=18.01u tstop=28.5u
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param big={1.5/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb={tb} tstop={tstop}

* power-up over 10 us, then the trip burst; the ramp starts at 50 mV because
* ngspice finds no operating point with every node at 0 V at ss, -40 C
vsup sup_src ring1 pwl(0 50m 10u {vdd})
vring ring1 0 dc 0 sin(0 {big} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {big/4} {f} {tb+10n} {th} 0)

* search after power-up, rearm 10 ns after a clock edge
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 24n 50n 600)
vrst rstn_src 0 pwl(0 0 12u 0 12.001u {vdd})
vrearm rearm_src 0 pwl(0 0 {tr} 0 {tr+1n} {vdd} {tr+100n} {vdd} {tr+101n} 0)

.include $ROOT/bench/harness.inc

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(done) v(sup_src)

.control
tran 0.1n 28.5u 0 5n
let half = v(sup_src)[length(v(sup_src)) - 1] / 2
meas tran release when v(det_rst)=$&half fall=LAST
let before = tb - 100e-9
let fraction = (v(flag_n) - v(vss_pin)) / (v(vdd_pin) - v(vss_pin) + 1e-3)
meas tran powerup_frac find fraction at=$&before
compose win_start values $&release
let win_stop = tstop
let win_event = tstop
.endc
.include $ROOT/bench/flag.inc
.control
let high_ns = win_lastlow * 1e9
echo "high_ns = $&high_ns"
echo "drops = $&win_falls"
.endc
.end
