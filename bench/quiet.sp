quiet: 250 mV bursts fresh after rearms, the supply ramp, standby, then a 1.5 V control burst
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* schedule on the 100 kHz clock (rising edges every 10 us from 10 us)
* A rearm that rises between two edges and spans the next two raises det_rst 35 us later,
* holds it rc cycles and applies the kept code on the next falling edge, rk after the rearm;
* the logic's armed verdict comes 60 us after the release, rv after the rearm. The cell is
* armed at each rearm here, so the flag reads high throughout and rc is the least, four.
* Each fresh burst comes 100 ns after a verdict, the earliest that the processor sees the cell
* armed, and outside the window in which the logic reads the flag. The search and its verdict
* have ended by 0.73 ms.
.param f=60e6 th=1e7 slew=36e3
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param small={0.25/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param big={1.5/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param rc=4 rk={(rc+4)*10u} rv={(rc+9.5)*10u}
.param r1=745u r2={r1+rv+25u} tr0={r2+rv+20u} r3={tr0+45u}
.param tb1={r1+rv+100n} tb2={r2+rv+100n}
.param t1={tr0+(vdd-1.62)/slew+1n} t2={t1+0.36/slew} t3={t2+0.36/slew} t4={t3+(vdd-1.62)/slew+1n}
.param kept3={r3+rk} tw0={kept3+1m} tw1={tw0+100u} tb3={tw1+100n} tstop={tb3+400n}
.csparam tb1={tb1} tb2={tb2} tb3={tb3} r1={r1} r2={r2} r3={r3} tr0={tr0} tw0={tw0} tw1={tw1} tstop={tstop}

* watched supplies: power-up, two small bursts, the ramp and back, the control burst
vsup sup_src ring1 pwl(0 50m 10u {vdd} {tr0} {vdd} {t1} 1.62 {t2} 1.98 {t3} 1.62 {t4} {vdd})
vring1 ring1 ring2 dc 0 sin(0 {small} {f} {tb1} {th} 0)
vring2 ring2 ring3 dc 0 sin(0 {-small} {f} {tb2} {th} 0)
vring3 ring3 0 dc 0 sin(0 {big} {f} {tb3} {th} 0)
vgnd1 gnd_src gnd1 dc 0 sin(0 {small/4} {f} {tb1+10n} {th} 0)
vgnd2 gnd1 gnd2 dc 0 sin(0 {-small/4} {f} {tb2+10n} {th} 0)
vgnd3 gnd2 0 dc 0 sin(0 {big/4} {f} {tb3+10n} {th} 0)

* clock stopped after the last rearm's verdict; rearm pulses span two rising edges
vclk clk_src 0 pulse(0 {vdd} 10u 1n 1n 4.999u 10u {floor((r3+rv+5u)/10u+1.5)})
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm rearm_src 0 pwl(0 0 {r1} 0 {r1+1n} {vdd} {r1+20u} {vdd} {r1+20.001u} 0
+ {r2} 0 {r2+1n} {vdd} {r2+20u} {vdd} {r2+20.001u} 0 {r3} 0 {r3+1n} {vdd} {r3+20u} {vdd} {r3+20.001u} 0)

* fine steps through the three bursts
vfine1 fine1 0 pulse(0 1 {tb1-5n} 0.25n 0.25n 0.25n 1n 500)
vfine2 fine2 0 pulse(0 1 {tb2-5n} 0.25n 0.25n 0.25n 1n 500)
vfine3 fine3 0 pulse(0 1 {tb3-5n} 0.25n 0.25n 0.25n 1n 400)
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg

.include $ROOT/bench/harness.inc

* after each edge of the logic's outputs the pin rails ring at 5 GHz through the bond wires
* for about 2 ns; reltol 1e-3 in place of the configured 1e-4 halves the points spent there
.option reltol=1e-3

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(done) v(t0) v(t1) v(t2) v(t3) v(xdut.a) v(xdut.d) v(sup_src) i(vidd)
.save v(armed) v(armed_valid) v(event_n)

.control
tran 1n $&tstop 0 500n
meas tran vdd_final find v(sup_src) at=20u
let half = vdd_final / 2
meas tran t_done when v(done)=$&half rise=1
let settle_cycles = (t_done - 21e-6) / 10e-6
echo "settle_cycles = $&settle_cycles"
if t_done gt 670e-6
  echo "error: the search ended too late for its verdict before the first rearm"
  quit 1
end

* every burst after its verdict, outside the window in which the logic reads the flag
meas tran valid_1 when v(armed_valid)=$&half rise=1 from=$&r1 to=$&tb1
meas tran valid_2 when v(armed_valid)=$&half rise=1 from=$&r2 to=$&tb2
if ((tb1 - valid_1) lt 50e-9) + ((tb2 - valid_2) lt 50e-9) gt 0
  echo "error: a fresh burst falls inside the verdict window"
  quit 1
end
meas tran release_1 when v(det_rst)=$&half fall=1 from=$&r1 to=$&r2
meas tran release_2 when v(det_rst)=$&half fall=1 from=$&r2 to=$&tr0
meas tran release_3 when v(det_rst)=$&half fall=1 from=$&r3 to=$&tw0
let age_1_ns = (tb1 - release_1 - 5e-6) * 1e9
let age_2_ns = (tb2 - release_2 - 5e-6) * 1e9
echo "age_1_ns = $&age_1_ns"
echo "age_2_ns = $&age_2_ns"
meas tran armed_1 find v(armed) at=$&tb1
meas tran armed_2 find v(armed) at=$&tb2
let armed_fresh = (armed_1 gt half) * (armed_2 gt half)
echo "armed_fresh = $&armed_fresh"
* window edges as vectors: a measured release through $& keeps six digits, 10 ns at 1.2 ms
let win_start = vector(5)
let win_stop = vector(5)
let win_event = vector(5)
let win_start[0] = release_1
let win_start[1] = release_2
let win_start[2] = tr0
let win_start[3] = release_3
let win_start[4] = release_3
let win_stop[0] = r2
let win_stop[1] = tr0
let win_stop[2] = r3
let win_stop[3] = tb3
let win_stop[4] = tstop
let win_event[0] = tb1
let win_event[1] = tb2
let win_event[2] = tr0
let win_event[3] = tb3
let win_event[4] = tb3
.endc
.include $ROOT/bench/flag.inc
.control
let code_at = t_done + 1e-6
.endc
.include $ROOT/bench/code.inc
.control
let kept = code
echo "code = $&kept"
* every event must meet the kept code
let event_times = vector(4)
let event_times[0] = tb1
let event_times[1] = tb2
let event_times[2] = tr0
let event_times[3] = tb3
let event_k = 0
while event_k lt 4
  let code_at = event_times[event_k]
.endc
.include $ROOT/bench/code.inc
.control
  if code ne kept
    echo "error: code $&code at event $&event_k, not the kept $&kept"
    quit 1
  end
  let event_k = event_k + 1
end
let ring_trips = win_low[0] + win_low[1]
let ramp_trips = win_low[2]
let idle_trips = win_low[3]
echo "ring_trips = $&ring_trips"
echo "ramp_trips = $&ramp_trips"
echo "idle_trips = $&idle_trips"
meas tran idd_avg avg i(vidd) from=$&tw0 to=$&tw1
let idd_na = abs(idd_avg) * 1e9
echo "idd_na = $&idd_na"
let node_a = v(xdut.a) - v(vss_pin)
let node_d = v(xdut.d) - v(vss_pin)
meas tran a_v find node_a at=$&tw1
meas tran d_v find node_d at=$&tw1
* the control burst: armed before it, low at the end
let armed_before = win_clean[4]
echo "armed_before = $&armed_before"
if armed_before gt 0
  let control_caught = win_lastfall[4] gt 0
  echo "control_caught = $&control_caught"
else
  echo "not armed before the control burst: control_caught is not judged"
end

* the processor's flag: high before each event, low at the end exactly when the flag is
let event_ok = 1
let event_k = 0
while event_k lt 4
  let event_at = event_times[event_k] - 100e-9
.endc
.include $ROOT/bench/event.inc
.control
  let event_ok = event_ok * event_high
  let event_k = event_k + 1
end
let event_at = tstop - 1e-9
.endc
.include $ROOT/bench/event.inc
.control
let flag_level_end = 2 * v(flag_n) - v(vdd_pin) - v(vss_pin)
let flag_at_end = flag_level_end[length(flag_level_end) - 1] gt 0
let event_ok = event_ok * (event_high eq flag_at_end)
echo "event_ok = $&event_ok"
.endc
.end
