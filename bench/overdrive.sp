overdrive: power-up, search, a burst of each polarity beyond the catch rows, each held tripped, rearmed and held
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* schedule on the 100 kHz clock; the search and its armed samples are over by 0.8 ms
* Each rearm spans two rising edges and its reset lasts up to rc cycles, so the next burst comes
* hold after the latest release that reset can have; the clock runs only for the search and the
* rearms, and every burst meets it stopped.
.param amp=3
.param f=60e6 th=1e7 ttrip=1m rc=512 hold=300u
.param tb1=900u rr1={tb1+ttrip} last1={rr1+60u+rc*10u}
.param tb2={last1+hold} rr2={tb2+ttrip} last2={rr2+60u+rc*10u}
.param tstop={last2+hold}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb1={tb1} rr1={rr1} tb2={tb2} rr2={rr2} tstop={tstop}

* watched supplies: power-up over 10 us from 50 mV (ngspice finds no operating point at 0 V at
* ss, -40 C), then amp upwards first and later amp downwards first, vss a quarter 10 ns later
vsup sup_src ring1 pwl(0 50m 10u {vdd})
vring1 ring1 ring2 dc 0 sin(0 {source_amp} {f} {tb1} {th} 0)
vring2 ring2 0 dc 0 sin(0 {-source_amp} {f} {tb2} {th} 0)
vgnd1 gnd_src gnd1 dc 0 sin(0 {source_amp/4} {f} {tb1+10n} {th} 0)
vgnd2 gnd1 0 dc 0 sin(0 {-source_amp/4} {f} {tb2+10n} {th} 0)

* clock for the search and for each rearm up to its cap and armed samples
vclk1 clk_src clk_mid1 pulse(0 {vdd} 10u 1n 1n 4.999u 10u 80)
vclk2 clk_mid1 clk_mid2 pulse(0 {vdd} {rr1-15u} 1n 1n 4.999u 10u {rc+12})
vclk3 clk_mid2 0 pulse(0 {vdd} {rr2-15u} 1n 1n 4.999u 10u {rc+12})
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm rearm_src 0 pwl(0 0 {rr1} 0 {rr1+1n} {vdd} {rr1+20u} {vdd} {rr1+20.001u} 0
+ {rr2} 0 {rr2+1n} {vdd} {rr2+20u} {vdd} {rr2+20.001u} 0)

* fine steps through both bursts
vfine1 fine1 0 pulse(0 1 {tb1-5n} 0.25n 0.25n 0.25n 1n 500)
vfine2 fine2 0 pulse(0 1 {tb2-5n} 0.25n 0.25n 0.25n 1n 500)
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg

.include $ROOT/bench/harness.inc

* after each edge of the logic's outputs the pin rails ring at 5 GHz through the bond wires
* for about 2 ns; reltol 1e-3 in place of the configured 1e-4 halves the points spent there
.option reltol=1e-3

.save v(vdd_pin) v(vss_pin) v(sup_src) v(flag_n) v(det_rst) v(done) v(armed) v(armed_valid) v(event_n)
.save v(t0) v(t1) v(t2) v(t3) v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.d)

.control
tran 1n $&tstop 0 500n
meas tran vdd_final find v(sup_src) at=20u
let half = vdd_final / 2
meas tran t_done when v(done)=$&half rise=1
if t_done gt 750e-6
  echo "error: the search ended too late for its armed samples before the first burst"
  quit 1
end
let code_at = t_done + 1e-6
.endc
.include $ROOT/bench/code.inc
.control
let kept = code
echo "code = $&kept"
let node_a = v(xdut.a) - v(vss_pin)
let node_b = v(xdut.b) - v(vss_pin)
let node_c = v(xdut.c) - v(vss_pin)
let node_d = v(xdut.d) - v(vss_pin)

* first burst, upwards
let code_at = tb1
.endc
.include $ROOT/bench/code.inc
.control
if code ne kept
  echo "error: code $&code at the first burst, not the kept $&kept"
  quit 1
end
let rec_burst = tb1
let rec_rearm = rr1
let rec_end = tb2 - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped_pos = rec_tripped
let high_in_reset_pos = rec_high_in_reset
let never_cleared_pos = rec_never_cleared
let retrip_pos = rec_retrip
let low_after_pos = rec_low_after
let armed_pos = rec_armed
let done_held_pos = rec_done_held * rec_event_low
let event_ok_pos = rec_event_ok
let reset_us_pos = rec_reset_us
let high_us_pos = rec_high_us
let release_pos = rec_release
let stranded_at = rr1 - 1e-6
meas tran b_stranded_pos find node_b at=$&stranded_at
meas tran c_stranded_pos find node_c at=$&stranded_at
let settled_at = release_pos + 1e-6
meas tran a_release_pos find node_a at=$&settled_at
meas tran b_release_pos find node_b at=$&settled_at
meas tran c_release_pos find node_c at=$&settled_at
meas tran d_release_pos find node_d at=$&settled_at

* second burst, downwards
let code_at = tb2
.endc
.include $ROOT/bench/code.inc
.control
if code ne kept
  echo "error: code $&code at the second burst, not the kept $&kept"
  quit 1
end
let rec_burst = tb2
let rec_rearm = rr2
let rec_end = tstop - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped_neg = rec_tripped
let high_in_reset_neg = rec_high_in_reset
let never_cleared_neg = rec_never_cleared
let retrip_neg = rec_retrip
let low_after_neg = rec_low_after
let armed_neg = rec_armed
let done_held_neg = rec_done_held * rec_event_low
let event_ok_neg = rec_event_ok
let reset_us_neg = rec_reset_us
let high_us_neg = rec_high_us
let release_neg = rec_release
let stranded_at = rr2 - 1e-6
meas tran b_stranded_neg find node_b at=$&stranded_at
meas tran c_stranded_neg find node_c at=$&stranded_at
let settled_at = release_neg + 1e-6
meas tran a_release_neg find node_a at=$&settled_at
meas tran b_release_neg find node_b at=$&settled_at
meas tran c_release_neg find node_c at=$&settled_at
meas tran d_release_neg find node_d at=$&settled_at

* each burst in turn
echo "tripped_pos = $&tripped_pos"
echo "high_in_reset_pos = $&high_in_reset_pos"
echo "high_us_pos = $&high_us_pos"
echo "reset_us_pos = $&reset_us_pos"
echo "retrip_pos = $&retrip_pos"
echo "low_after_pos = $&low_after_pos"
echo "armed_pos = $&armed_pos"
echo "done_held_pos = $&done_held_pos"
echo "event_ok_pos = $&event_ok_pos"
echo "tripped_neg = $&tripped_neg"
echo "high_in_reset_neg = $&high_in_reset_neg"
echo "high_us_neg = $&high_us_neg"
echo "reset_us_neg = $&reset_us_neg"
echo "retrip_neg = $&retrip_neg"
echo "low_after_neg = $&low_after_neg"
echo "armed_neg = $&armed_neg"
echo "done_held_neg = $&done_held_neg"
echo "event_ok_neg = $&event_ok_neg"

* both bursts must have tripped the cell, or its rearm proves nothing
if tripped_pos * tripped_neg gt 0
  let retrips = retrip_pos + retrip_neg + low_after_pos + low_after_neg
  let stranded = never_cleared_pos + never_cleared_neg
  let armed = armed_pos * armed_neg
  let done_held = done_held_pos * done_held_neg
  echo "retrips = $&retrips"
  echo "stranded = $&stranded"
  echo "armed = $&armed"
  echo "done_held = $&done_held"
else
  echo "a burst left no trip before its rearm: the recovery figures are not judged"
end
.endc
.end
