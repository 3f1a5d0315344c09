flag case: trip cleared by a rearm
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* window 1: trip 200n, low to stop 419.99n
* rearm rise 420n, between stop and next point
* window 2: high throughout
vflag flag_n 0 pwl(0 1.8 190n 1.8 210n 0 410n 0 430n 1.8)
.control
set num_threads=1
tran 1n 1u
compose win_start values 100n 450n
compose win_stop values 419.99n 1u
compose win_event values 150n 2u
.endc
.include $ROOT/bench/flag.inc
.control
echo "win_low = $&win_low"
echo "win_falls = $&win_falls"
echo "win_lastfall = $&win_lastfall"
echo "win_lastlow = $&win_lastlow"
echo "win_clean = $&win_clean"
echo "win_drops = $&win_drops"
.endc
.end
