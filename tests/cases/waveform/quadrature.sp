* generator of plus.raw, minus.raw, plus_29.raw, plus_31.raw, minus_29.raw, minus_31.raw, unequal_90.raw, unequal_270.raw and inverted.raw (ngspice -b quadrature.sp)
.param lag90=90 lag180=180 lag270=270 a0=0.2 a90=0.2 a180=0.2 a270=0.2 sign90=1

vl0 load0 0 sin(0 {a0} 80g 0 0 0)
vl90 load90 0 sin(0 {a90*sign90} 80g 0 0 {-lag90})
vl180 load180 0 sin(0 {a180} 80g 0 0 {-lag180})
vl270 load270 0 sin(0 {a270} 80g 0 0 {-lag270})

.control
tran 0.5p 1.1n 0.545n
write plus.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag90=270
alterparam lag270=90
reset
tran 0.5p 1.1n 0.545n
write minus.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag90=92.9
alterparam lag270=270
reset
tran 0.5p 1.1n 0.545n
write plus_29.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag90=90
alterparam lag270=266.9
reset
tran 0.5p 1.1n 0.545n
write plus_31.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag90=270
alterparam lag180=182.9
alterparam lag270=90
reset
tran 0.5p 1.1n 0.545n
write minus_29.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag180=180
alterparam lag270=86.9
reset
tran 0.5p 1.1n 0.545n
write minus_31.raw v(load0) v(load90) v(load180) v(load270)

alterparam lag90=90
alterparam lag270=270
alterparam a90=0.18
alterparam a270=0.22
reset
tran 0.5p 1.1n 0.545n
write unequal_90.raw v(load0) v(load90) v(load180) v(load270)

alterparam a90=0.22
alterparam a270=0.18
reset
tran 0.5p 1.1n 0.545n
write unequal_270.raw v(load0) v(load90) v(load180) v(load270)

* out90 inverted, so it lags out0 by 270 degrees next to out270
alterparam a90=0.2
alterparam a270=0.2
alterparam sign90=-1
reset
tran 0.5p 1.1n 0.545n
write inverted.raw v(load0) v(load90) v(load180) v(load270)
.endc
.end
