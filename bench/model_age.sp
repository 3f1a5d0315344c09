model age: the search at the corner, then the clock stopped and the cell aged 1 ms
.include $ROOT/spice/tripwire.spice
.include $ROOT/bench/tw_search_logic.inc

* amp 0 ages the cell only; a burst at tb makes the straight run the aged start is checked against
.param amp=0 pol=1
* run on past tb: 500 ns holds a burst; the bench reads only the levels at tb and sets 10 ns
.param span=500n
.param f=60e6 th=1e7 tb=1.7m tstop={tb+span}
.param tp={atan(2*3.141592653589793*f/th)/(2*3.141592653589793*f)}
.param source_amp={amp/(exp(-th*tp)*sin(2*3.141592653589793*f*tp))}
.csparam tb={tb} tstop={tstop}

* watched supplies: power-up over 10 us
vsup sup_src ring pwl(0 50m 10u {vdd})
vring ring 0 dc 0 sin(0 {pol*source_amp} {f} {tb} {th} 0)
vgnd gnd_src 0 dc 0 sin(0 {pol*source_amp/4} {f} {tb+10n} {th} 0)

* search clock, 100 kHz, stopped after 80 cycles, once the armed samples are taken
vclk clk_src 0 pulse(0 {vdd} 10u 1n 1n 4.999u 10u 80)
vrst rstn_src 0 pwl(0 0 21u 0 21.001u {vdd})
vrearm rearm_src 0 0

* fine steps through the burst
vfine fine 0 pulse(0 1 {tb-5n} 0.25n 0.25n 0.25n 1n {span*1e9})
rfine fine 0 1meg

.include $ROOT/bench/harness.inc

* only the last microsecond before the burst and the burst are kept; the bench adds the saves
.tran 1n {tstop} {tb-1u} 500n

.control
echo "tb = $&tb"
.endc
.end
