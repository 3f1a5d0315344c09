rearm: power-up, search, a trip, 10 ms tripped, rearm and a hold with the kept code
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* schedule on the 100 kHz clock; the search and its armed samples are over by 0.8 ms
* The rearm rises between two edges and spans two of them, and det_rst rises a few edges later.
* It falls once the flag has read high at two edges, after 4 to 512 cycles, the kept code returns
* half a cycle later and the armed samples follow; the run goes on 200 us past the latest release.
.param f=60e6 th=1e7 tb=850u rr=10.85m rc=512
.param release_last={rr+60u+rc*10u}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param trip={1.5/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param tstop={release_last+5u+200u}
.csparam tb={tb} rr={rr} tstop={tstop}

* power-up over 10 us from 50 mV (ngspice finds no operating point at 0 V at ss, -40 C),
* then a 1.5 V burst of positive polarity; a cell that holds no trip 10 ms later gives no rearm figures
vsup sup_src ring pwl(0 50m 10u {vdd})
vring ring 0 dc 0 sin(0 {trip} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {trip/4} {f} {tb+10n} {th} 0)

* clock for the search, stopped through the tripped time, back for the rearm
vclk1 clk_src clk_mid pulse(0 {vdd} 10u 1n 1n 4.999u 10u 80)
vclk2 clk_mid 0 pulse(0 {vdd} {rr-15u} 1n 1n 4.999u 10u {rc+12})
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm rearm_src 0 pwl(0 0 {rr} 0 {rr+1n} {vdd} {rr+20u} {vdd} {rr+20.001u} 0)

* fine steps through the burst
* The release comes only after the flag has read high, so high_ns needs no fine steps there;
* a drop after it is sticky and seen at any step.
vfine1 fine1 0 pulse(0 1 {tb-5n} 0.25n 0.25n 0.25n 1n 500)
rfine1 fine1 0 1meg

.include $ROOT/bench/harness.inc

* after each edge of the logic's outputs the pin rails ring at 5 GHz through the bond wires
* for about 2 ns; reltol 1e-3 in place of the configured 1e-4 halves the points spent there
.option reltol=1e-3

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(done) v(t0) v(t1) v(t2) v(t3) v(sup_src)
.save v(armed) v(armed_valid) v(event_n)

.control
tran 1n $&tstop 0 500n
meas tran vdd_final find v(sup_src) at=20u
let half = vdd_final / 2
meas tran t_done when v(done)=$&half rise=1
if t_done gt 750e-6
  echo "error: the search ended too late for its armed samples before the trip burst"
  quit 1
end
let before = tb - 1e-6
let fraction = (v(flag_n) - v(vss_pin)) / (v(vdd_pin) - v(vss_pin))
meas tran powerup_frac find fraction at=$&before

* a rearm without a trip before it proves nothing
let tripped_at = rr - 1e-6
meas tran tripped_frac find fraction at=$&tripped_at
let tripped = tripped_frac lt 0.5
meas tran release when v(det_rst)=$&half fall=1 from=$&rr to=$&tstop
let win_start = release
let win_stop = tstop
let win_event = tstop
.endc
.include $ROOT/bench/flag.inc
.control
let code_at = t_done + 1e-6
.endc
.include $ROOT/bench/code.inc
.control
let kept = code
let code_at = tstop - 1e-6
.endc
.include $ROOT/bench/code.inc
.control
if code ne kept
  echo "error: code $&code after the rearm, not the kept $&kept"
  quit 1
end
echo "code = $&kept"
echo "tripped = $&tripped"

* a re-trip at release against a cell that never cleared, and the logic's verdict
let rec_burst = tb
let rec_rearm = rr
let rec_end = tstop - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
echo "high_in_reset = $&rec_high_in_reset"
echo "high_us = $&rec_high_us"
echo "reset_us = $&rec_reset_us"
echo "retrip = $&rec_retrip"
echo "never_cleared = $&rec_never_cleared"
echo "armed = $&rec_armed"
if tripped gt 0
  let high_ns = win_lastlow * 1e9
  echo "high_ns = $&high_ns"

* a flag that never rose after the release has no hold to judge
  let never_high = (win_falls eq 0) * (win_lastlow ge 0.999 * (win_stop - win_start))
  if never_high gt 0
    echo "the flag never rose after the rearm: drops is not judged"
  else
    echo "drops = $&win_falls"
  end
else
  echo "no trip held before the rearm: high_ns and drops are not judged"
end
.endc
.end
