recovery case: no armed_valid node, must fail
vdd vdd_pin 0 1.8
vss vss_pin 0 0
vflag flag_n 0 pwl(0 1.8 5.02u 1.8 5.021u 0 26.7u 0 26.701u 1.8)
vdet det_rst 0 pwl(0 0 23u 0 23.001u 1.8 34.3u 1.8 34.301u 0)
vdone done 0 pwl(0 0 1u 0 1.001u 1.8)
varmed armed 0 pwl(0 0 1.2u 0 1.201u 1.8)
vvalid armed_ok 0 pwl(0 0 1.3u 0 1.301u 1.8)
vevent event_n 0 pwl(0 1.8 5.1u 1.8 5.101u 0)
.control
set num_threads=1
tran 10n 52u
let rec_burst = 5u
let rec_rearm = 20u
let rec_end = 50u
.endc
.include $ROOT/bench/recovery.inc
.control
echo "rec_tripped = $&rec_tripped"
echo "rec_armed = $&rec_armed"
.endc
.end
