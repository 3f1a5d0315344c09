.control
* in: rec_burst, rec_rearm, rec_end (s); nodes flag_n det_rst done armed armed_valid event_n vdd_pin vss_pin
* out: rec_tripped, rec_high_in_reset, rec_never_cleared, rec_retrip, rec_low_after, rec_armed,
*   rec_done_held, rec_event_ok (high before the burst, low before the rearm), rec_event_low (low
*   before the rearm), rec_reset_us (det_rst rise to release), rec_high_us (det_rst rise to
*   the first high flag, -1 for none), rec_release (s)
let rec_ok = (rec_burst lt rec_rearm) * (rec_rearm lt rec_end)
if rec_ok eq 0
  echo "error: recovery.inc needs rec_burst < rec_rearm < rec_end"
  quit 1
end

* a failed let keeps the old value, so the check starts at 0 and is one expression
let rec_ok = 0
let rec_ok = (length(v(flag_n)) gt 1) * (length(v(det_rst)) gt 1) * (length(v(done)) gt 1) * (length(v(armed)) gt 1) * (length(v(armed_valid)) gt 1) * (length(v(event_n)) gt 1) * (length(v(vdd_pin)) gt 1) * (length(v(vss_pin)) gt 1)
if rec_ok eq 0
  echo "error: recovery.inc needs nodes flag_n, det_rst, done, armed, armed_valid, event_n, vdd_pin, vss_pin in a transient"
  quit 1
end

* levels against the pin rails
let rec_time = time
let rec_count = length(rec_time)
let rec_index = vector(rec_count)
let rec_flag = (2 * v(flag_n) - v(vdd_pin) - v(vss_pin)) gt 0
let rec_det = (2 * v(det_rst) - v(vdd_pin) - v(vss_pin)) gt 0
let rec_done = (2 * v(done) - v(vdd_pin) - v(vss_pin)) gt 0
let rec_event = (2 * v(event_n) - v(vdd_pin) - v(vss_pin)) gt 0
let rec_armed_level = (2 * v(armed) - v(vdd_pin) - v(vss_pin)) gt 0
let rec_valid = (2 * v(armed_valid) - v(vdd_pin) - v(vss_pin)) gt 0

* first points at or after the burst, the rearm and the end
let rec_i_burst = nint(mean(rec_time lt rec_burst) * rec_count)
let rec_i_before = nint(mean(rec_time lt (rec_burst - 100e-9)) * rec_count)
let rec_i_rearm = nint(mean(rec_time lt rec_rearm) * rec_count)
let rec_i_end = nint(mean(rec_time le rec_end) * rec_count) - 1

* the rearm's reset: first det_rst high after the rearm, then its release
let rec_det_window = rec_det[rec_i_rearm, rec_i_end]
let rec_index_window = rec_index[rec_i_rearm, rec_i_end]
let rec_i_start = vecmin(rec_index_window + rec_count * (1 - rec_det_window))
if rec_i_start ge rec_count
  echo "error: recovery.inc found no reset after the rearm"
  quit 1
end
let rec_det_window = rec_det[rec_i_start, rec_i_end]
let rec_index_window = rec_index[rec_i_start, rec_i_end]
let rec_i_release = vecmin(rec_index_window + rec_count * rec_det_window)
if rec_i_release ge rec_count
  echo "error: recovery.inc found the reset still high at the end of its window"
  quit 1
end
let rec_release = rec_time[rec_i_release]
let rec_reset_us = (rec_release - rec_time[rec_i_start]) * 1e6

* tripped before the rearm, high in the reset, low again within 1 us of release or later
let rec_tripped = 1 - rec_flag[rec_i_rearm - 1]
let rec_flag_window = rec_flag[rec_i_start, rec_i_release]
let rec_index_window = rec_index[rec_i_start, rec_i_release]
let rec_high_in_reset = vecmax(rec_flag_window)
let rec_never_cleared = 1 - rec_high_in_reset
let rec_high_us = -1
if rec_high_in_reset gt 0
  let rec_i_high = vecmin(rec_index_window + rec_count * (1 - rec_flag_window))
  let rec_high_us = (rec_time[rec_i_high] - rec_time[rec_i_start]) * 1e6
end
let rec_i_settled = nint(mean(rec_time lt (rec_time[rec_i_release] + 1e-6)) * rec_count)
let rec_retrip = rec_high_in_reset * (1 - vecmin(rec_flag[rec_i_release, rec_i_settled]))
let rec_low_after = rec_high_in_reset * (1 - vecmin(rec_flag[rec_i_settled, rec_i_end]))

* the logic's verdict at the end, done through the burst, the processor's flag
let rec_armed = rec_armed_level[rec_i_end] * rec_valid[rec_i_end]
* while the rails ring, and reverse, no level reads against them: done is judged before the burst
* and from 2 us after it, once the ringing has decayed, up to the rearm
let rec_i_calm = nint(mean(rec_time lt (rec_burst + 2e-6)) * rec_count)
let rec_done_held = rec_done[rec_i_before] * vecmin(rec_done[rec_i_calm, rec_i_rearm])
let rec_event_low = 1 - rec_event[rec_i_rearm - 1]
let rec_event_ok = rec_event[rec_i_before] * rec_event_low
unlet rec_ok rec_time rec_count rec_index rec_flag rec_det rec_done rec_event rec_armed_level rec_valid
unlet rec_i_burst rec_i_before rec_i_rearm rec_i_end rec_det_window rec_index_window rec_i_start
unlet rec_i_release rec_flag_window rec_i_high rec_i_settled rec_i_calm
.endc
