bisect case: from 1.234 V the flag dips for 10 ns, then rises back and ends high: its last edge rises
.param amp=1 pol=1
.include bisect_supply.inc
.param tfall={amp >= 1.234 ? tb+tp+8.333n : 1}
vh h 0 pwl(0 1 {tfall} 1 {tfall+0.5n} 0 {tfall+10n} 0 {tfall+10.5n} 1)
.end
