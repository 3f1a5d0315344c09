recovery case: drop 6.2 us after release
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* burst 5u: trip 5.02u, event_n low 5.1u
* rearm 20u: reset 22u to 30.4u, flag high 27.15u
* armed 32.1u, drop 36.6u, held low
vflag flag_n 0 pwl(0 1.8 5.02u 1.8 5.021u 0 27.15u 0 27.151u 1.8 36.6u 1.8 36.601u 0)
vdet det_rst 0 pwl(0 0 22u 0 22.001u 1.8 30.4u 1.8 30.401u 0)
vdone done 0 pwl(0 0 1u 0 1.001u 1.8 22u 1.8 22.001u 0 31u 0 31.001u 1.8)
varmed armed 0 pwl(0 0 1.2u 0 1.201u 1.8 22u 1.8 22.001u 0 32.1u 0 32.101u 1.8)
vvalid armed_valid 0 pwl(0 0 1.3u 0 1.301u 1.8 22u 1.8 22.001u 0 32.6u 0 32.601u 1.8)
vevent event_n 0 pwl(0 1.8 5.1u 1.8 5.101u 0 22u 0 22.001u 1.8 36.6u 1.8 36.601u 0)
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
echo "rec_high_in_reset = $&rec_high_in_reset"
echo "rec_never_cleared = $&rec_never_cleared"
echo "rec_retrip = $&rec_retrip"
echo "rec_low_after = $&rec_low_after"
echo "rec_armed = $&rec_armed"
echo "rec_done_held = $&rec_done_held"
echo "rec_event_ok = $&rec_event_ok"
echo "rec_event_low = $&rec_event_low"
echo "rec_reset_us = $&rec_reset_us"
echo "rec_high_us = $&rec_high_us"
echo "rec_release = $&rec_release"
.endc
.end
