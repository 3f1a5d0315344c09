event case: event_n held at 1.75 V while both rails rise 0.8 V over 2 us
* middle 1.1 V at 0, 1.9 V at 2u: it passes 1.75 V at 1.625u
vdd vdd_pin 0 pwl(0 2.0 2u 2.8)
vss vss_pin 0 pwl(0 0.2 2u 1.0)
vevent event_n 0 1.75
.control
set num_threads=1
tran 10n 2u
compose event_times values 0.4u 1.5u 1.75u 1.95u
let event_highs = vector(4)
let event_k = 0
while event_k lt 4
  let event_at = event_times[event_k]
.endc
.include $ROOT/bench/event.inc
.control
  let event_highs[event_k] = event_high
  let event_k = event_k + 1
end
echo "event_high = $&event_highs"
.endc
.end
