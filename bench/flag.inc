.control
* in: win_start win_stop win_event (s), nodes flag_n vdd_pin vss_pin
* out: win_low win_falls win_lastfall win_lastlow win_clean win_drops
* inputs present
let flag_ok = 0
let flag_ok = (length(win_start) eq length(win_stop)) * (length(win_start) eq length(win_event))
if flag_ok eq 0
  echo "error: flag.inc needs win_start, win_stop, win_event of one length"
  quit 1
end
let flag_ok = 0
let flag_ok = (length(v(flag_n)) gt 1) * (length(v(vdd_pin)) gt 1) * (length(v(vss_pin)) gt 1)
if flag_ok eq 0
  echo "error: flag.inc needs nodes flag_n, vdd_pin, vss_pin in a transient"
  quit 1
end

* low against the pin rails
let flag_time = time
let flag_count = length(flag_time)
let flag_last = flag_count - 1
let flag_level = 2 * v(flag_n) - v(vdd_pin) - v(vss_pin)
let flag_low = flag_level lt 0
let flag_index = vector(flag_count)

* step j to j+1
let flag_step = flag_index[0, flag_last - 1]
let flag_fall = flag_low[1, flag_last] * (1 - flag_low[0, flag_last - 1])

let flag_windows = length(win_start)
let win_low = vector(flag_windows)
let win_falls = vector(flag_windows)
let win_lastfall = vector(flag_windows)
let win_lastlow = vector(flag_windows)
let win_clean = vector(flag_windows)
let win_drops = vector(flag_windows)
* float slack, 1 fs
let flag_slack = 1e-15
let flag_k = 0
while flag_k lt flag_windows
* one window is a scalar, not indexable
  if flag_windows gt 1
    let flag_begin = win_start[flag_k]
    let flag_finish = win_stop[flag_k]
    let flag_event = win_event[flag_k]
  else
    let flag_begin = win_start
    let flag_finish = win_stop
    let flag_event = win_event
  end
  if flag_event lt flag_begin
    echo "error: flag.inc window $&flag_k has its event before its start"
    quit 1
  end

* window points first to end
  let flag_first = nint(mean(flag_time lt (flag_begin - flag_slack)) * flag_count)
  let flag_end = nint(mean(flag_time le (flag_finish + flag_slack)) * flag_count) - 1
  if flag_end le flag_first
    echo "error: flag.inc window $&flag_k holds fewer than two time points"
    quit 1
  end
  let flag_low_window = flag_low[flag_first, flag_end]
  let flag_index_window = flag_index[flag_first, flag_end]
  let flag_fall_window = flag_fall[flag_first, flag_end - 1]
  let flag_step_window = flag_step[flag_first, flag_end - 1]
  let flag_steps = flag_end - flag_first
  let win_low[flag_k] = vecmax(flag_low_window)
  let win_falls[flag_k] = nint(mean(flag_fall_window) * flag_steps)

* drops after first high
  let flag_high = vecmin(flag_index_window + flag_count * flag_low_window)
  let win_drops[flag_k] = nint(mean(flag_fall_window * (flag_step_window ge flag_high)) * flag_steps)

* last fall, low to stop
  let win_lastfall[flag_k] = -1
  let flag_j = vecmax(flag_fall_window * (flag_step_window + 1)) - 1
  if flag_low[flag_end] * (flag_j ge 0)
    let flag_d0 = flag_level[flag_j]
    let flag_d1 = flag_level[flag_j + 1]
    let flag_t0 = flag_time[flag_j]
    let flag_t1 = flag_time[flag_j + 1]
    let win_lastfall[flag_k] = flag_t0 + (flag_t1 - flag_t0) * flag_d0 / (flag_d0 - flag_d1)
  end

* last low, from start
  let win_lastlow[flag_k] = 0
  let flag_j = vecmax(flag_low_window * (flag_index_window + 1)) - 1
  if flag_j ge 0
    let flag_cross = flag_time[flag_j]
    if flag_j lt flag_last
      let flag_cross = flag_finish
      if flag_low[flag_j + 1] eq 0
        let flag_d0 = flag_level[flag_j]
        let flag_d1 = flag_level[flag_j + 1]
        let flag_t0 = flag_time[flag_j]
        let flag_t1 = flag_time[flag_j + 1]
        let flag_cross = flag_t0 + (flag_t1 - flag_t0) * flag_d0 / (flag_d0 - flag_d1)
      end
    end
    if flag_cross gt flag_finish
      let flag_cross = flag_finish
    end
    let win_lastlow[flag_k] = flag_cross - flag_begin
  end

* high from start to event
  let win_clean[flag_k] = 1
  if flag_event lt flag_finish
    let flag_early = flag_time[flag_first, flag_end] le (flag_event + flag_slack)
    let win_clean[flag_k] = 1 - vecmax(flag_low_window * flag_early)
  end
  let flag_k = flag_k + 1
end
unlet flag_ok flag_time flag_count flag_last flag_level flag_low flag_index flag_step flag_fall
unlet flag_windows flag_slack flag_k flag_begin flag_finish flag_event flag_first flag_end
unlet flag_low_window flag_index_window flag_fall_window flag_step_window flag_steps flag_high
unlet flag_j flag_d0 flag_d1 flag_t0 flag_t1 flag_cross flag_early
.endc
