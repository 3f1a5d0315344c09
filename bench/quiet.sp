quiet: 250 mV rings fresh after the search and after a rearm, a supply ramp, then standby
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* schedule: the search ends by 2.95 us at the latest; rearms rise 10 ns after a
* clock edge, and the search logic releases 191 ns later
.param f=60e6 th=1e7 slew=36e3 latency=191n
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param small={0.25/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.param tb1=3.05u r1=4.31u tb2={r1+latency+100n} r2=5.86u tr0=6.2u
.param t1={tr0+(vdd-1.62)/slew+1n} t2={t1+0.36/slew} t3={t2+0.36/slew} t4={t3+(vdd-1.62)/slew+1n}
.param r3={100n+ceil((t4+500n-100n)/50n)*50n+10n}
.param ncyc={ceil((r3+500n-100n)/50n)}
.param tstop={r3+1.1m}
.csparam tb1={tb1} tb2={tb2} r1={r1} r2={r2} r3={r3} tr0={tr0} t4={t4} tstop={tstop}

* watched supplies: two bursts, then the ramp and back to the corner supply
vsup sup_src ring1 pwl(0 {vdd} {tr0} {vdd} {t1} 1.62 {t2} 1.98 {t3} 1.62 {t4} {vdd})
vring1 ring1 ring2 dc 0 sin(0 {small} {f} {tb1} {th} 0)
vring2 ring2 0 dc 0 sin(0 {-small} {f} {tb2} {th} 0)
vgnd1 gnd_src gnd1 dc 0 sin(0 {small/4} {f} {tb1+10n} {th} 0)
vgnd2 gnd1 0 dc 0 sin(0 {-small/4} {f} {tb2+10n} {th} 0)

* clock, stopped after the last rearm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 24n 50n {ncyc})
vrst rstn_src 0 pwl(0 0 200n 0 201n {vdd})
vrearm rearm_src 0 pwl(0 0 {r1} 0 {r1+1n} {vdd} {r1+100n} {vdd} {r1+101n} 0 {r2} 0 {r2+1n} {vdd} {r2+100n} {vdd} {r2+101n} 0 {r3} 0 {r3+1n} {vdd} {r3+100n} {vdd} {r3+101n} 0)

.include $ROOT/bench/harness.inc

.save v(vdd_pin) v(vss_pin) v(flag_n) v(det_rst) v(done) v(t0) v(t1) v(t2) v(t3) v(xdut.a) v(xdut.d) v(sup_src) i(vidd)

.control
tran 0.1n $&tstop 0 10n
let half = v(sup_src)[0] / 2
meas tran done_at when v(done)=$&half rise=1
let settle_cycles = (done_at - 200e-9) / 50e-9
echo "settle_cycles = $&settle_cycles"
meas tran release_search when v(det_rst)=$&half fall=LAST from=0 to=3e-6
meas tran release_1 when v(det_rst)=$&half fall=1 from=$&r1 to=$&r2
meas tran release_2 when v(det_rst)=$&half fall=1 from=$&r2 to=$&tr0
meas tran release_3 when v(det_rst)=$&half fall=1 from=$&r3 to=$&tstop
let age_1_ns = (tb1 - release_search) * 1e9
let age_2_ns = (tb2 - release_1) * 1e9
echo "age_1_ns = $&age_1_ns"
echo "age_2_ns = $&age_2_ns"
compose win_start values $&release_search $&release_1 $&release_2 $&release_3
compose win_stop values $&r1 $&r2 $&r3 $&tstop
compose win_event values $&tb1 $&tb2 $&tr0 $&tstop
.endc
.include $ROOT/bench/flag.inc
.control
let ring_trips = win_low[0] + win_low[1]
let ramp_trips = win_low[2]
let idle_trips = win_low[3]
echo "ring_trips = $&ring_trips"
echo "ramp_trips = $&ramp_trips"
echo "idle_trips = $&idle_trips"
let from = tstop - 100e-6
meas tran idd_avg avg i(vidd) from=$&from to=$&tstop
let idd_na = abs(idd_avg) * 1e9
echo "idd_na = $&idd_na"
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
meas tran a_v find node_a at=$&from
meas tran d_v find node_d at=$&from
.endc
.end
