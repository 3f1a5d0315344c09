schmitt_dc: tw_schmitt thresholds, fall delay and supply current
vsupply vdd 0 {vdd}

* in: slow sweep up and down, 200 us each way, then 1 ns steps to 0.8 v and back
vin in_src 0 pwl(0 0 1u 0 201u {vdd} 202u {vdd} 402u 0 410u 0 410.001u 0.8 410.1u 0.8 410.101u 0)
rin in_src in 50
xschmitt vdd 0 in out tw_schmitt

* flag load: one kit buffer and 20 ff, fed apart so idd is the trigger's own
vbuffer vbuf 0 {vdd}
xbuffer out 0 0 vbuf vbuf buffered sky130_fd_sc_hd__buf_2
cflag out 0 20f

* tripped: a second trigger on b's level, an nmos pull-up that trips at 1 us
vtripped vdd_t 0 {vdd}
vpull vdd_p 0 pwl(0 0 1u 0 1.001u {vdd})
xpull vdd_p vdd_p b_t 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpull b_t 0 10f
xtripped vdd_t 0 b_t out_t tw_schmitt
cout_t out_t 0 20f

.control
tran 1n 410.6u 0 10n
meas tran supply_v find v(vdd) at=100n
let half = supply_v / 2
* thresholds: in where out crosses half supply
meas tran vih_v find v(in) when v(out)=$&half fall=1
meas tran vil_v find v(in) when v(out)=$&half rise=1
* delay: in at 0.4 v to out at half supply
meas tran fall_s trig v(in) val=0.4 rise=1 td=409u targ v(out) val=$&half fall=1 td=409u
meas tran rise_s trig v(in) val=0.4 fall=1 td=410.05u targ v(out) val=$&half rise=1 td=410.05u
let fall_ns = fall_s * 1e9
let rise_ns = rise_s * 1e9
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
* input charge on the step, miller included
meas tran q_in integ i(vin) from=409.99u to=410.05u
let cin_ff = -q_in / 0.8 * 1e15
echo "cin_ff = $&cin_ff"
* supply current: armed 3 us after the sweep, tripped over the last 10 us
meas tran i_armed avg i(vsupply) from=405u to=409.9u
meas tran i_tripped avg i(vtripped) from=400u to=409.9u
meas tran b_tripped_v find v(b_t) at=409.9u
let idd_armed_na = -i_armed * 1e9
let idd_tripped_na = -i_tripped * 1e9
echo "idd_armed_na = $&idd_armed_na"
echo "idd_tripped_na = $&idd_tripped_na"
.endc
.end
