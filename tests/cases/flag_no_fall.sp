flag case: ringing pins, no fall
vdd vdd_pin 0 pwl(0 1.8 300n 1.8 305n 1.3 310n 2.3 315n 1.8)
vss vss_pin 0 pwl(0 0 300n 0 305n 0.3 310n -0.3 315n 0)
* flag rides vdd
vflag flag_n 0 pwl(0 1.8 300n 1.8 305n 1.3 310n 2.3 315n 1.8)
.control
set num_threads=1
tran 1n 1u
compose win_start values 100n
compose win_stop values 1u
compose win_event values 290n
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
