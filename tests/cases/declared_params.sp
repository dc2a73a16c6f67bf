Parameter replacement case
.include benches/sample.inc
.param library="$ROOT/build/sample.so"
.param first=0 count=17 stop_time=1.693e-07
.param ramp_stop = {first + count}
.csparam stop_time={stop_time}
r1 a 0 {count}
.control
tran 50p $&stop_time
.endc
.end
