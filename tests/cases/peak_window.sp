peak case: ring's first half-period window after a burst at 1.7 ms
* 0.5 V at tb + 4 ns inside the window to tb + 8.33 ns, 1 V at tb + 9.5 ns outside it;
* a window end rounded to six digits (0.00170001, tb + 10 ns) takes in the 1 V
.param tb=1.7m
.csparam tb={tb}
vwave wave 0 pwl(0 0 {tb} 0 {tb+4n} 0.5 {tb+8n} 0 {tb+9.5n} 1 {tb+11n} 0)
rwave wave 0 1k
.control
set num_threads=1
tran 1n 1.70002m 0 10n
let peak_wave = v(wave)
let peak_from = tb
let peak_to = tb + 1 / (2 * 60e6)
.endc
.include $ROOT/bench/peak.inc
.control
echo "peak_max = $&peak_max"
.endc
.end
