peak case: a window that ends before it starts, must fail
vwave wave 0 pwl(0 0 1u 1)
rwave wave 0 1k
.control
set num_threads=1
tran 10n 1u
let peak_wave = v(wave)
let peak_from = 600n
let peak_to = 500n
.endc
.include $ROOT/bench/peak.inc
.control
echo "peak_max = $&peak_max"
.endc
.end
