.control
* in: peak_wave (a vector on the time points), peak_from, peak_to (s)
* out: peak_max, the largest value of peak_wave at the time points from peak_from to peak_to
* The window stays in vectors. A time handed to meas through $& keeps six significant digits,
* which moved ring's window end from tb + 8.33 ns to tb + 10 ns (1.70000833e-3 reads 0.00170001).
* Like meas max, the value is taken at the time points only, without interpolation at the edges.
let peak_ok = 0
let peak_ok = (length(peak_wave) eq length(time)) * (length(time) gt 1)
if peak_ok eq 0
  echo "error: peak.inc needs peak_wave on the time points of a transient"
  quit 1
end
if peak_to le peak_from
  echo "error: peak.inc needs peak_from before peak_to"
  quit 1
end
* float slack, 1 fs, as in flag.inc: a breakpoint at a window edge is taken in
let peak_in = (time ge (peak_from - 1e-15)) * (time le (peak_to + 1e-15))
if vecmax(peak_in) eq 0
  echo "error: peak.inc window holds no time point"
  quit 1
end
* points outside the window read below the lowest value
let peak_floor = vecmin(peak_wave) - 1
let peak_max = vecmax(peak_wave * peak_in + peak_floor * (1 - peak_in))
unlet peak_ok peak_in peak_floor
.endc
