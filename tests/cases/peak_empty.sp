peak case: a window between two time points, must fail
vwave wave 0 pwl(0 0 1u 1)
rwave wave 0 1k
.control
set num_threads=1
tran 100n 1u 0 100n
let peak_wave = v(wave)
let peak_from = 410n
let peak_to = 420n
.endc
.include $ROOT/bench/peak.inc
.control
echo "peak_max = $&peak_max"
.endc
.end
