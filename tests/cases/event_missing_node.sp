event case: no event_n node in the transient, must fail
vdd vdd_pin 0 2.4
vss vss_pin 0 0.6
vother other 0 2.2
.control
set num_threads=1
tran 10n 1u
let event_at = 500n
.endc
.include $ROOT/bench/event.inc
.control
echo "event_high = $&event_high"
.endc
.end
