* bisect test stimulus: bench-standard ringing on the pins and a behavioural flag.
* The including deck sets amp and pol, then drives node h (1 = flag high, 0 = low) after this file.
* flag_n follows the instantaneous pin rails, so only a judge against them reads it right.
.param pi=3.141592653589793 f=60e6 theta=1e7 tb=200n
.param tp={atan(2*pi*f/theta)/(2*pi*f)}
.param apk={amp/(exp(-theta*tp)*sin(2*pi*f*tp))}
vdd vdd_pin 0 sin(1.8 {pol*apk} {f} {tb} {theta})
vss vss_pin 0 sin(0 {pol*0.25*apk} {f} {tb+10n} {theta})
bflag flag_n 0 v = v(vss_pin) + (v(vdd_pin) - v(vss_pin)) * v(h)
.save v(flag_n) v(vdd_pin) v(vss_pin)
.control
echo "tb = 200e-9"
.endc
.tran 0.05n 300n 0 0.1n
