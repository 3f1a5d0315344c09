event case: event_n asked for at the first point, with none before it, must fail
vdd vdd_pin 0 2.4
vss vss_pin 0 0.6
vevent event_n 0 2.2
.control
set num_threads=1
tran 10n 1u
let event_at = 0
.endc
.include $ROOT/bench/event.inc
.control
echo "event_high = $&event_high"
.endc
.end
