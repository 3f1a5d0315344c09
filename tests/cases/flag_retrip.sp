flag case: late re-trip after release
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* reset rise 65n, before release
* window 1: re-trip 700n
* window 2: low at release, rises 1120n
vflag flag_n 0 pwl(0 0 60n 0 70n 1.8 690n 1.8 710n 0 1110n 0 1130n 1.8)
.control
set num_threads=1
tran 1n 2u
compose win_start values 100n 1.1u
compose win_stop values 1u 2u
compose win_event values 2u 2u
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
