bisect case: trips at 1.234 V (pol 1) or 0.8 V (pol -1), flag falls 1 ns after the first peak
.param amp=1 pol=1
.include bisect_supply.inc
.param th={pol > 0 ? 1.234 : 0.8}
.param tfall={amp >= th ? tb+tp+1n : 1}
vh h 0 pwl(0 1 {tfall} 1 {tfall+0.5n} 0)
.end
