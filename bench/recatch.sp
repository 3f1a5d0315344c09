recatch: a trip, then four bursts, each after the processor's rearm of the trip before it
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* schedule on the 100 kHz clock; the search and its armed samples are over by 0.8 ms
* A 1.5 V trip of positive polarity, rearmed at rr1, then four bursts of amplitude amp, the
* first three each followed 200 us later by a rearm: negative and positive at the verdict of the
* rearm before them, positive and negative 1 ms after that rearm's release. Where every burst
* trips, every burst but the third follows a trip of the other polarity; a burst after a missed
* one follows a rearm of an armed cell. A rearm of a tripped cell lasts from 1.3 ms to over 3 ms,
* by corner, so the events are placed while the run goes, in pauses at each rearm's release and
* verdict. A burst at a verdict comes 1 us after the falling clock edge that follows it, a burst
* 1 ms after a release 1 ms and 6 us after it, also 1 us after a falling edge. Each rearm rises
* midway between two rising edges, as the processor's does. The clock runs from the first
* rearm to the end, and every burst meets it low.
.param amp=1.5
.param f=60e6 th=1e7 tb0=850u rr1=1.05m grid={rr1-15u} rc=512
.param tmax={rr1+4*(rc+30)*10u+1.5m}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param trip_amp={1.5/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb0={tb0} rr1={rr1} grid={grid} tmax={tmax} tp={tp} f_burst={f} theta={th}
.csparam source_amp={source_amp} vdd_level={vdd}

* watched supplies: power-up over 10 us from 50 mV (ngspice finds no operating point at 0 V at
* ss, -40 C), the trip, and four bursts whose start and sign are set during the run; vss gets
* a quarter of each 10 ns later, same sign
vsup sup_src ring0 pwl(0 50m 10u {vdd})
vring0 ring0 ring1 dc 0 sin(0 {trip_amp} {f} {tb0} {th} 0)
vring1 ring1 ring2 dc 0 sin(0 0 {f} 1 {th} 0)
vring2 ring2 ring3 dc 0 sin(0 0 {f} 1 {th} 0)
vring3 ring3 ring4 dc 0 sin(0 0 {f} 1 {th} 0)
vring4 ring4 0 dc 0 sin(0 0 {f} 1 {th} 0)
vgnd0 gnd_src gnd1 dc 0 sin(0 {trip_amp/4} {f} {tb0+10n} {th} 0)
vgnd1 gnd1 gnd2 dc 0 sin(0 0 {f} 1 {th} 0)
vgnd2 gnd2 gnd3 dc 0 sin(0 0 {f} 1 {th} 0)
vgnd3 gnd3 gnd4 dc 0 sin(0 0 {f} 1 {th} 0)
vgnd4 gnd4 0 dc 0 sin(0 0 {f} 1 {th} 0)

* clock for the search, and again from the first rearm on
vclk1 clk_src clk_mid pulse(0 {vdd} 10u 1n 1n 4.999u 10u 80)
vclk2 clk_mid 0 pulse(0 {vdd} {grid} 1n 1n 4.999u 10u {ceil((tmax-grid)/10u)})
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm1 rearm_src rearm2 pwl(0 0 {rr1} 0 {rr1+1n} {vdd} {rr1+20u} {vdd} {rr1+20.001u} 0)
vrearm2 rearm2 rearm3 pwl(0 0 1 0)
vrearm3 rearm3 rearm4 pwl(0 0 1 0)
vrearm4 rearm4 0 pwl(0 0 1 0)

* fine steps through each burst
* The trip's fine steps come from a pulse, as in the other benches. The later ones are written
* during the run as piecewise-linear sources with a point every 0.25 ns. A source altered in a
* paused run sets its next breakpoint only once the run passes the breakpoint it set before, so
* each of them first carries a point at every clock edge.
vfine0 fine0 0 pulse(0 1 {tb0-5n} 0.25n 0.25n 0.25n 1n 400)
vfine1 fine1 0 pwl(0 0 1 0)
vfine2 fine2 0 pwl(0 0 1 0)
vfine3 fine3 0 pwl(0 0 1 0)
vfine4 fine4 0 pwl(0 0 1 0)
rfine0 fine0 0 1meg
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg

.include $ROOT/bench/harness.inc

* the logic's outputs against the pin rails, for the pauses
bvalid_level valid_level 0 v=v(armed_valid)-v(vss_pin)
bdet_level det_level 0 v=v(det_rst)-v(vss_pin)

* after each edge of the logic's outputs the pin rails ring at 5 GHz through the bond wires
* for about 2 ns; reltol 1e-3 in place of the configured 1e-4 halves the points spent there
.option reltol=1e-3

.save v(vdd_pin) v(vss_pin) v(sup_src) v(flag_n) v(det_rst) v(done) v(armed) v(armed_valid) v(event_n)
.save v(t0) v(t1) v(t2) v(t3) v(xdut.a) v(xdut.d) v(valid_level) v(det_level)

.control
let half = vdd_level / 2
let bursts = 4
let burst_pol = 0 * vector(bursts)
let burst_pol[0] = -1
let burst_pol[1] = 1
let burst_pol[2] = 1
let burst_pol[3] = -1
let after_release = 0 * vector(bursts)
let after_release[2] = 1
let after_release[3] = 1

* a point at every clock edge in the sources written later
let edges = floor((tmax - grid) / 10e-6) + 1
let carrier = 0 * vector(4 * edges)
let k = 0
while k lt edges
  let carrier[4 * k] = grid + k * 10e-6
  let carrier[4 * k + 2] = grid + k * 10e-6 + 5.001e-6
  let k = k + 1
end
let k = 1
while k le bursts
  alter @vfine{$&k}[pwl] = carrier
  if k gt 1
    alter @vrearm{$&k}[pwl] = carrier
  end
  let k = k + 1
end

* each rearm: its reset, its release and its verdict, then the burst it is judged by and the
* next rearm
let rearm_at = 0 * vector(bursts)
let release_at = 0 * vector(bursts)
let verdict_at = 0 * vector(bursts)
let burst_at = 0 * vector(bursts)
let rearm_at[0] = rr1
let shape = 0 * vector(6)
let shape[2] = f_burst
let shape[4] = theta
let fine = 0 * vector(3202)
let m = 0
while m lt 1600
  let fine[2 * m + 3] = ((m - 4 * floor(m / 4)) eq 1) + ((m - 4 * floor(m / 4)) eq 2)
  let m = m + 1
end
let pulse = 0 * vector(10)
let pulse[5] = vdd_level
let pulse[7] = vdd_level
let t_look = rr1 + 1e-6
stop when time > $&t_look
tran 1n $&tmax 0 500n
delete all
let k = 0
while k lt bursts
  stop when v(det_level) > $&half
  resume
  delete all
  stop when v(det_level) < $&half
  resume
  delete all
  let release_at[k] = time[length(time) - 1]
  stop when v(valid_level) > $&half
  resume
  delete all
  let verdict_at[k] = time[length(time) - 1]
  if verdict_at[k] gt (tmax - 1.5e-3)
    echo "error: no verdict after rearm $&k"
    quit 1
  end
  if after_release[k] gt 0
    let burst_at[k] = release_at[k] + 1.006e-3
  else
    let burst_at[k] = verdict_at[k] + 6e-6
  end
  let tb = burst_at[k]
  let j = k + 1
  let shape[1] = burst_pol[k] * source_amp
  let shape[3] = tb
  alter @vring{$&j}[sin] = shape
  let shape[1] = burst_pol[k] * source_amp / 4
  let shape[3] = tb + 10e-9
  alter @vgnd{$&j}[sin] = shape
  let m = 0
  while m lt 1600
    let fine[2 * m + 2] = tb - 5e-9 + m * 0.25e-9
    let m = m + 1
  end
  alter @vfine{$&j}[pwl] = fine
  if j lt bursts
    let rr = grid + 10e-6 * floor((tb + 200e-6 - grid) / 10e-6) + 5e-6
    let rearm_at[j] = rr
    let pulse[2] = rr
    let pulse[4] = rr + 1e-9
    let pulse[6] = rr + 20e-6
    let pulse[8] = rr + 20.001e-6
    let jj = j + 1
    alter @vrearm{$&jj}[pwl] = pulse
  end
  let k = k + 1
end
let tstop = burst_at[bursts - 1] + 400e-9
stop when time > $&tstop
resume
delete all

* the kept code, and the code at each burst
meas tran t_done when v(done)=$&half rise=1
if t_done gt 750e-6
  echo "error: the search ended too late for its armed samples before the trip"
  quit 1
end
let code_at = t_done + 1e-6
.endc
.include $ROOT/bench/code.inc
.control
let kept = code
echo "code = $&kept"
let code_at = burst_at[0]
.endc
.include $ROOT/bench/code.inc
.control
let codes_ok = code eq kept
let code_at = burst_at[1]
.endc
.include $ROOT/bench/code.inc
.control
let codes_ok = codes_ok * (code eq kept)
let code_at = burst_at[2]
.endc
.include $ROOT/bench/code.inc
.control
let codes_ok = codes_ok * (code eq kept)
let code_at = burst_at[3]
.endc
.include $ROOT/bench/code.inc
.control
let codes_ok = codes_ok * (code eq kept)
if codes_ok eq 0
  echo "error: a burst met a code other than the kept $&kept"
  quit 1
end

* each rearm: tripped before it, its reset, a re-trip at release, the logic's verdict
let tripped = 0 * vector(bursts)
let reset_us = 0 * vector(bursts)
let high_us = 0 * vector(bursts)
let retrip = 0 * vector(bursts)
let verdict_armed = 0 * vector(bursts)
let rec_burst = tb0
let rec_rearm = rearm_at[0]
let rec_end = burst_at[0] - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped[0] = rec_tripped
let reset_us[0] = rec_reset_us
let high_us[0] = rec_high_us
let retrip[0] = rec_retrip + rec_low_after
let verdict_armed[0] = rec_armed
let rec_burst = burst_at[0]
let rec_rearm = rearm_at[1]
let rec_end = burst_at[1] - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped[1] = rec_tripped
let reset_us[1] = rec_reset_us
let high_us[1] = rec_high_us
let retrip[1] = rec_retrip + rec_low_after
let verdict_armed[1] = rec_armed
let rec_burst = burst_at[1]
let rec_rearm = rearm_at[2]
let rec_end = burst_at[2] - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped[2] = rec_tripped
let reset_us[2] = rec_reset_us
let high_us[2] = rec_high_us
let retrip[2] = rec_retrip + rec_low_after
let verdict_armed[2] = rec_armed
let rec_burst = burst_at[2]
let rec_rearm = rearm_at[3]
let rec_end = burst_at[3] - 1e-6
.endc
.include $ROOT/bench/recovery.inc
.control
let tripped[3] = rec_tripped
let reset_us[3] = rec_reset_us
let high_us[3] = rec_high_us
let retrip[3] = rec_retrip + rec_low_after
let verdict_armed[3] = rec_armed

* the flag from each verdict to 395 ns after its burst, the end of its fine steps
let win_start = verdict_at
let win_stop = burst_at + 395e-9
let win_event = burst_at
.endc
.include $ROOT/bench/flag.inc
.control
let node_a = v(xdut.a) - v(vss_pin)
let node_d = v(xdut.d) - v(vss_pin)
let delays = 0 * vector(bursts)
let k = 0
while k lt bursts
  if win_lastfall[k] gt 0
* a flag already low at the first peak is caught within 0 ns of it
    let delays[k] = (win_lastfall[k] - burst_at[k] - tp) * 1e9
    if delays[k] lt 0
      let delays[k] = 0
    end
  else
* a miss is a measured figure: the window's end bounds the delay from below
    let delays[k] = (win_stop[k] - burst_at[k] - tp) * 1e9
  end
  let at_index = nint(mean(time lt burst_at[k]) * length(time)) - 1
  let a_v = node_a[at_index]
  let d_v = node_d[at_index]
  let age_us = (burst_at[k] - release_at[k]) * 1e6
  let j = k + 1
  let p = burst_pol[k]
  let t = tripped[k]
  let r = reset_us[k]
  let h = high_us[k]
  let rt = retrip[k]
  let am = verdict_armed[k]
  let ab = win_clean[k]
  let dl = delays[k]
  echo "burst $&j (pol $&p): tripped before the rearm $&t, reset $&r us, flag high after $&h us, re-trip $&rt, armed $&am, age $&age_us us, A $&a_v V, D $&d_v V, armed before $&ab, delay $&dl ns"
  let k = k + 1
end
let tripped_all = vecmin(tripped)
let armed_before = vecmin(win_clean)
echo "tripped_all = $&tripped_all"
echo "armed_before = $&armed_before"

* judged only when the first rearm met a tripped cell, and only on a cell armed before each
* burst; every burst counts, a burst after a missed one too
if tripped[0] eq 0
  echo "no trip held before the first rearm: delay_ns is not judged"
else
  if armed_before eq 0
    echo "not armed before a burst: no delay is judged"
  else
    if vecmin(win_lastfall) le 0
      echo "no trip on a burst: the flag is high at the end of its window, so delay_ns is a lower bound"
    end
    let delay_ns = vecmax(delays)
    echo "delay_ns = $&delay_ns"
  end
end
.endc
.end
