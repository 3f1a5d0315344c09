core: armed level of B after a reset release, code applied half a microsecond later
.include $ROOT/bench/nwell.inc
.include $ROOT/spice/tw_reset.spice

.option gmin=1e-15
.param code=0 trel=2u tcode=2.5u tstop=12u
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)}
.param b2={floor(code/4)-2*floor(code/8)} b3={floor(code/8)-2*floor(code/16)}
.csparam tcode={tcode} tstop={tstop}

* supplies through the bond wires
vsup sup_src 0 {vdd}
lvdd sup_src vdd_bond 1n
rvdd vdd_bond vdd_pin 1
vgnd gnd_src 0 0
lvss gnd_src vss_bond 1n
rvss vss_bond vss_pin 1

* reset high from the start, so the operating point is the armed cell
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+1n} 0)
vt0 t0_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b0*vdd})
vt1 t1_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b1*vdd})
vt2 t2_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b2*vdd})
vt3 t3_src 0 pwl(0 0 {tcode} 0 {tcode+1n} {b3*vdd})
xbrst rst_src vss_pin vss_pin vdd_pin vdd_pin rst sky130_fd_sc_hd__buf_16
xbt0 t0_src vss_pin vss_pin vdd_pin vdd_pin t0 sky130_fd_sc_hd__buf_2
xbt1 t1_src vss_pin vss_pin vdd_pin vdd_pin t1 sky130_fd_sc_hd__buf_2
xbt2 t2_src vss_pin vss_pin vdd_pin vdd_pin t2 sky130_fd_sc_hd__buf_2
xbt3 t3_src vss_pin vss_pin vdd_pin vdd_pin t3 sky130_fd_sc_hd__buf_2

xcore vdd_pin vss_pin a b c d t0 t1 t2 t3 tw_core
xnwell vdd_pin vss_pin tw_nwell
xreset vdd_pin vss_pin rst a d tw_reset

.save v(vdd_pin) v(vss_pin) v(a) v(b) v(c) v(d)

.control
tran 1n $&tstop 0 10n
let bn = v(b) - v(vss_pin)
let an = v(a) - v(vss_pin)
let dn = v(d) - v(vss_pin)
let from = tcode + 1u
let at = tstop - 10n
meas tran b_v max bn from=$&from to=$&at
meas tran a_v find an at=$&at
meas tran d_v find dn at=$&at
.endc
.end
