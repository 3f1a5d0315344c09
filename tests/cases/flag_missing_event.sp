flag case: no win_event, must fail
vdd vdd_pin 0 1.8
vss vss_pin 0 0
vflag flag_n 0 1.8
.control
set num_threads=1
tran 1n 1u
compose win_start values 100n
compose win_stop values 1u
.endc
.include $ROOT/bench/flag.inc
.control
echo "win_low = $&win_low"
.endc
.end
