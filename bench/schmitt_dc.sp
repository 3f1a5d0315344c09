schmitt_dc: tw_schmitt thresholds and fall delay
vsupply vdd 0 {vdd}

* in: slow sweep up and down, 200 us each way, then a 1 ns step to 0.8 v
vin in_src 0 pwl(0 0 1u 0 201u {vdd} 202u {vdd} 402u 0 410u 0 410.001u 0.8)
rin in_src in 50
xschmitt vdd 0 in out tw_schmitt

* flag load: one kit buffer and 20 ff
xbuffer out 0 0 vdd vdd buffered sky130_fd_sc_hd__buf_2
cflag out 0 20f

.control
tran 1n 410.05u 0 10n
meas tran supply_v find v(vdd) at=100n
let half = supply_v / 2
* thresholds: in where out crosses half supply
meas tran vih_v find v(in) when v(out)=$&half fall=1
meas tran vil_v find v(in) when v(out)=$&half rise=1
* delay: in at 0.4 v to out at half supply
meas tran fall_delay trig v(in) val=0.4 rise=1 td=409u targ v(out) val=$&half fall=1 td=409u
let tfall_ns = fall_delay * 1e9
print tfall_ns
.endc
.end
