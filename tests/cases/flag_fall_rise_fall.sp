flag case: fall, rise, fall; then fall, rise
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* window 1: falls 300n 610n, low to stop
* gap: rearm rise 1050n
* window 2: fall 1300n, rise 1520n
vflag flag_n 0 pwl(0 1.8 290n 1.8 310n 0 400n 0 410n 1.8 600n 1.8 620n 0
+ 1040n 0 1060n 1.8 1290n 1.8 1310n 0 1500n 0 1540n 1.8)
.control
set num_threads=1
tran 1n 2u
compose win_start values 100n 1.1u
compose win_stop values 1u 2u
compose win_event values 200n 1.2u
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
