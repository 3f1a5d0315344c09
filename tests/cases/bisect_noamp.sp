bisect case: garbled, no amp line (amp is undefined: the tool must stop before ngspice says so)
.param ampl=1 pol=1
.include bisect_supply.inc
vh h 0 1
.end
