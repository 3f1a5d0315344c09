recovery case: re-trip 0.5 us after release
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* burst 5u: trip 5.02u, event_n low 5.1u
* rearm 20u: reset 23u to 31.6u, flag high 24.9u
* re-trip 32.1u, held low: armed stays low
vflag flag_n 0 pwl(0 1.8 5.02u 1.8 5.021u 0 24.9u 0 24.901u 1.8 32.1u 1.8 32.101u 0)
vdet det_rst 0 pwl(0 0 23u 0 23.001u 1.8 31.6u 1.8 31.601u 0)
vdone done 0 pwl(0 0 1u 0 1.001u 1.8 23u 1.8 23.001u 0 32u 0 32.001u 1.8)
varmed armed 0 pwl(0 0 1.2u 0 1.201u 1.8 23u 1.8 23.001u 0)
vvalid armed_valid 0 pwl(0 0 1.3u 0 1.301u 1.8 23u 1.8 23.001u 0 33.8u 0 33.801u 1.8)
vevent event_n 0 pwl(0 1.8 5.1u 1.8 5.101u 0 23u 0 23.001u 1.8 32.1u 1.8 32.101u 0)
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
