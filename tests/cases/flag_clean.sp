flag case: self-trip before the event, trip after it
vdd vdd_pin 0 1.8
vss vss_pin 0 0
* window 1: self-trip 300n, event 500n
* gap: rearm rise 1050n
* window 2: event 1.5u, trip 1.6u
vflag flag_n 0 pwl(0 1.8 290n 1.8 310n 0 1040n 0 1060n 1.8 1590n 1.8 1610n 0)
.control
set num_threads=1
tran 1n 2u
compose win_start values 100n 1.1u
compose win_stop values 1u 2u
compose win_event values 500n 1.5u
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
