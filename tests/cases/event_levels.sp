event case: event_n high and low against rails offset from ground
* rails: 2.4 V and 0.6 V to 1.5u, then 2.9 V and 1.1 V from 1.6u; middle 1.5 V, then 2.0 V
vdd vdd_pin 0 pwl(0 2.4 1.5u 2.4 1.6u 2.9)
vss vss_pin 0 pwl(0 0.6 1.5u 0.6 1.6u 1.1)
* high 2.2 V; low 1.35 V from 0.8u, 1.85 V from 1.6u; high 2.15 V from 2.4u
* the lows are above 0.9 V, and 1.85 V is above half of vdd_pin alone
vevent event_n 0 pwl(0 2.2 0.8u 2.2 0.801u 1.35 1.5u 1.35 1.6u 1.85 2.4u 1.85 2.401u 2.15)
.control
set num_threads=1
tran 10n 3u
compose event_times values 0.5u 0.8u 1.2u 2.0u 2.8u 10u
let event_highs = vector(6)
let event_k = 0
while event_k lt 6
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
