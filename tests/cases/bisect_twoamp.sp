bisect case: garbled, two amp lines
.param amp=1 pol=1
.include bisect_supply.inc
.param amp=2 pol=1
vh h 0 1
.end
