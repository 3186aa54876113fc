* generator of tune_1.raw and tune_2.raw (ngspice -b tune.sp)
* 76 GHz at vtune 0.5 V and 84 GHz at 2.8 V, so the band is 76 to 84 GHz.
.param frequency=76g vtune=0.5
vvtune vtune 0 {vtune}
vl0 load0 0 sin(0 0.2 {frequency} 0 0 0)
vl90 load90 0 sin(0 0.2 {frequency} 0 0 -90)
vl180 load180 0 sin(0 0.2 {frequency} 0 0 -180)
vl270 load270 0 sin(0 0.2 {frequency} 0 0 -270)

.control
tran 0.5p 1.1n 0.5n
write tune_1.raw v(load0) v(load90) v(load180) v(load270) v(vtune)

alterparam frequency=84g
alterparam vtune=2.8
reset
tran 0.5p 1.1n 0.5n
write tune_2.raw v(load0) v(load90) v(load180) v(load270) v(vtune)
.endc
.end
