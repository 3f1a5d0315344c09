ring: aged cell, one damped burst on vdd and vss
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* the search ends by 0.66 ms; the burst comes at least 1 ms later, clock stopped
.param amp=1.0 pol=1
* shares of the burst on the two rails; vss alone is vdd_share=0 vss_share=1
.param vdd_share=1 vss_share=0.25
.param f=60e6 th=1e7 tb=1.7m tstop={tb+400n}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb={tb} tp={tp} pol={pol} tstop={tstop} f_burst={f}

* watched supplies: power-up over 10 us, then vss gets a quarter of the burst 10 ns later
* The ramp starts at 50 mV because ngspice finds no operating point with every node at 0 V at ss, -40 C.
vsup sup_src ring pwl(0 50m 10u {vdd})
vring ring 0 dc 0 sin(0 {pol*vdd_share*source_amp} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {pol*vss_share*source_amp} {f} {tb+10n} {th} 0)

* search clock, 100 kHz, stopped after 80 cycles, once the armed samples are taken
vclk clk_src 0 pulse(0 {vdd} 10u 1n 1n 4.999u 10u 80)
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm rearm_src 0 0

* fine steps through the burst
* Each corner of this pulse is a breakpoint, 0.25 ns apart. A pulse of zero width gives
* ngspice no breakpoints after its first period, so the width is not zero.
vfine fine 0 pulse(0 1 {tb-5n} 0.25n 0.25n 0.25n 1n 400)
rfine fine 0 1meg

.include $ROOT/bench/harness.inc

* after each edge of the logic's outputs the pin rails ring at 5 GHz through the bond wires
* for about 2 ns; reltol 1e-3 in place of the configured 1e-4 halves the points spent there
.option reltol=1e-3

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(t0) v(t1) v(t2) v(t3) v(done) v(xdut.a) v(xdut.d) v(sup_src)
.save v(event_n) v(armed) v(armed_valid)

.control
tran 1n $&tstop 0 500n
meas tran vdd_final find v(sup_src) at=20u
let half = vdd_final / 2
meas tran t_done when v(done)=$&half rise=1
* against vss_pin: a bounce on vss alone lifts a low det_rst with it
let det_level = v(det_rst) - v(vss_pin)
meas tran t_release when det_level=$&half fall=LAST
let age_us = (tb - t_done) * 1e6
echo "age_us = $&age_us"
let win_start = t_release
let win_stop = tstop
let win_event = tb
.endc
.include $ROOT/bench/flag.inc
.control
let code_at = t_done + 1e-6
.endc
.include $ROOT/bench/code.inc
.control
let kept = code
let code_at = tb
.endc
.include $ROOT/bench/code.inc
.control
if code ne kept
  echo "error: code $&code at the burst, not the kept $&kept"
  quit 1
end
echo "code = $&code"
meas tran vdd_before find v(vdd_pin) at=$&tb
let rise = pol * (v(vdd_pin) - vdd_before)
* the first half-period, its end kept in a vector: tb + 8.33 ns, not six digits of it
let peak_wave = rise
let peak_from = tb
let peak_to = tb + 1 / (2 * f_burst)
.endc
.include $ROOT/bench/peak.inc
.control
let peak_v = peak_max
echo "peak_v = $&peak_v"
let node_a = v(xdut.a) - v(vss_pin)
let node_d = v(xdut.d) - v(vss_pin)
meas tran a_v find node_a at=$&tb
meas tran d_v find node_d at=$&tb
echo "trips = $&win_falls"

* the logic's verdict and the processor's flag: event_n high before the burst, and low at the
* end exactly when the flag is
let armed_at = tb - 100e-9
meas tran armed_v find v(armed) at=$&armed_at
meas tran armed_valid_v find v(armed_valid) at=$&armed_at
let armed = (armed_v gt half) * (armed_valid_v gt half)
echo "armed = $&armed"
let event_at = armed_at
.endc
.include $ROOT/bench/event.inc
.control
let event_before = event_high
let event_at = tstop - 1e-9
.endc
.include $ROOT/bench/event.inc
.control
let flag_level_end = 2 * v(flag_n) - v(vdd_pin) - v(vss_pin)
let flag_at_end = flag_level_end[length(flag_level_end) - 1] gt 0
let event_ok = event_before * (event_high eq flag_at_end)
echo "event_ok = $&event_ok"
* a cell found low before its burst fails the row, never reads as a miss
let armed_before = win_clean
echo "armed_before = $&armed_before"
if armed_before gt 0
  if win_lastfall gt 0
* a flag already low at the first peak is caught within 0 ns of it
    let delay_ns = (win_lastfall - tb - tp) * 1e9
    if delay_ns lt 0
      let delay_ns = 0
    end
    echo "delay_ns = $&delay_ns"
  else
* a miss is a measured figure: the window's end bounds the delay from below
    let delay_ns = (tstop - tb - tp) * 1e9
    echo "no trip: the flag is high at the end of the run, so delay_ns is a lower bound, the time from the first peak to the end of the window"
    echo "delay_ns = $&delay_ns"
  end
else
  echo "not armed before the burst: no delay is judged"
end
.endc
.end
