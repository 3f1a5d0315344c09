.control
* in: code_at (s), nodes t0..t3 vss_pin; half
* out: code
let code_index = nint(mean(time lt code_at) * length(time))
if code_index ge length(time)
  echo "error: code.inc asked for the code after the last time point"
  quit 1
end
let code_level = v(t0) - v(vss_pin)
let code = code_level[code_index] gt half
let code_level = v(t1) - v(vss_pin)
let code = code + 2 * (code_level[code_index] gt half)
let code_level = v(t2) - v(vss_pin)
let code = code + 4 * (code_level[code_index] gt half)
let code_level = v(t3) - v(vss_pin)
let code = code + 8 * (code_level[code_index] gt half)
unlet code_index code_level
.endc
