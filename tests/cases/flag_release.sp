flag case: low or high at release
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* window 1: low at release, rises 135n
* window 2: high at release
* gap: falls 850n
* window 3: low at release, rises 1020n
vflag flag_n 0 pwl(0 0 130n 0 140n 1.8 840n 1.8 860n 0 1010n 0 1030n 1.8)
.control
set num_threads=1
tran 1n 1.5u
compose win_start values 100n 500n 1u
compose win_stop values 300n 800n 1.5u
compose win_event values 200n 2u 1.5u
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
