bisect case: from 1.1 V the flag falls after the third rising peak, from 1.35 V the second, from 1.6 V the first
.param amp=1 pol=1
.include bisect_supply.inc
.param peaks={amp >= 1.6 ? 0 : amp >= 1.35 ? 1 : amp >= 1.1 ? 2 : -1}
.param tfall={peaks >= 0 ? tb+tp+peaks*16.6667n+1n : 1}
vh h 0 pwl(0 1 {tfall} 1 {tfall+0.5n} 0)
.end
