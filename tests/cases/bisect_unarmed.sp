bisect case: the flag falls at 150 ns, 50 ns before the burst, whatever the amplitude
.param amp=1 pol=1
.include bisect_supply.inc
vh h 0 pwl(0 1 150n 1 150.5n 0)
.end
