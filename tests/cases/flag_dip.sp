flag case: supply dip, then a late fall
* flag rides the dip, never below half the pins
vdd vdd_pin 0 pwl(0 1.8 190n 1.8 200n 0.8 210n 1.8)
* vss bump with the flag riding it, still low
vss vss_pin 0 pwl(0 0 700n 0 710n 1 720n 1 730n 0)
vflag flag_n 0 pwl(0 1.8 190n 1.8 200n 0.8 210n 1.8 495n 1.8 505n 0 700n 0 710n 1 720n 1 730n 0)
.control
set num_threads=1
tran 1n 1u
compose win_start values 100n
compose win_stop values 1u
compose win_event values 150n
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
