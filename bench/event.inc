.control
* in: event_at (s), nodes event_n vdd_pin vss_pin
* out: event_high, 1 where event_n is above the middle of the pin rails at the last point before event_at
let event_inputs = 0
let event_inputs = (length(v(event_n)) gt 1) * (length(v(vdd_pin)) gt 1) * (length(v(vss_pin)) gt 1)
if event_inputs eq 0
  echo "error: event.inc needs nodes event_n, vdd_pin, vss_pin in a transient"
  quit 1
end
let event_index = nint(mean(time lt event_at) * length(time)) - 1
if event_index lt 0
  echo "error: event.inc asked for event_n before the first time point"
  quit 1
end
let event_level = 2 * v(event_n) - v(vdd_pin) - v(vss_pin)
let event_high = event_level[event_index] gt 0
unlet event_inputs event_index event_level
.endc
