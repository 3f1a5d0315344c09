ring: aged cell, one damped burst on vdd and vss
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

.param amp=1.0 pol=1
.param f=60e6 th=1e7 tb=1.004m tstop=1.006m
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb={tb} tp={tp} pol={pol} tstop={tstop}

* watched supplies: the burst starts 1 ms after the search, vss a quarter of it 10 ns later
vsup sup_src 0 dc {vdd} sin({vdd} {pol*source_amp} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {pol*source_amp/4} {f} {tb+10n} {th} 0)

* search clock, 70 cycles then stopped
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 24n 50n 70)
vrst rstn_src 0 pwl(0 0 200n 0 201n {vdd})
vrearm rearm_src 0 0

.include $ROOT/bench/harness.inc

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(t0) v(t1) v(t2) v(t3) v(done) v(event_n) v(xdut.a) v(xdut.d) v(sup_src)

.control
tran 0.1n 1.006m 0 10n
let half = v(sup_src)[0] / 2
meas tran t_release when v(det_rst)=$&half fall=LAST
compose win_start values $&t_release
let win_stop = tstop
let win_event = tb
.endc
.include $ROOT/bench/flag.inc
.control
let pin = v(vdd_pin) - v(vss_pin)
meas tran vdd_before find v(vdd_pin) at=$&tb
let rise = pol * (v(vdd_pin) - vdd_before)
let first_half = tb + 1 / (2 * 60e6)
meas tran peak_v max rise from=$&tb to=$&first_half
let bit = (v(t0) - v(vss_pin)) gt half
let code = bit[length(bit) - 1]
let bit = (v(t1) - v(vss_pin)) gt half
let code = code + 2 * bit[length(bit) - 1]
let bit = (v(t2) - v(vss_pin)) gt half
let code = code + 4 * bit[length(bit) - 1]
let bit = (v(t3) - v(vss_pin)) gt half
let code = code + 8 * bit[length(bit) - 1]
echo "code = $&code"
let node_a = v(xdut.a) - v(vss_pin)
let node_d = v(xdut.d) - v(vss_pin)
meas tran a_v find node_a at=$&tb
meas tran d_v find node_d at=$&tb
echo "trips = $&win_falls"
if win_clean > 0
  if win_lastfall > 0
    let delay_ns = (win_lastfall - tb - tp) * 1e9
    echo "delay_ns = $&delay_ns"
  end
end
.endc
.end
