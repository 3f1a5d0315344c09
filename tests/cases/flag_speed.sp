flag case: 200k points, 50 windows
vdd vdd_pin 0 sin(1.8 0.3 60meg)
vss vss_pin 0 sin(0 0.3 60meg 10n)
vflag flag_n 0 pulse(1.8 0 1u 1n 1n 0.5u 1u)
.control
set num_threads=1
tran 0.1n 20u 0 0.1n
let win_start = vector(50) * 0.4u + 20n
let win_stop = vector(50) * 0.4u + 0.4u
let win_event = vector(50) * 0.4u + 0.3u
let points = length(time)
echo "points = $&points"
.endc
.include $ROOT/bench/flag.inc
.control
echo "win_falls = $&win_falls"
echo "win_clean = $&win_clean"
.endc
.end
