* four ideal 80 GHz sources in quadrature, out90 1.5 deg late at 0.15 V peak
vl0 load0 0 sin(0 0.2 80g 0 0 0)
vl90 load90 0 sin(0 0.15 80g 0 0 -91.5)
vl180 load180 0 sin(0 0.2 80g 0 0 -180)
vl270 load270 0 sin(0 0.2 80g 0 0 -270)

* LOADS
rload0 load0 0 50
rload90 load90 0 50
rload180 load180 0 50
rload270 load270 0 50

.control
tran 0.1p 1.5n 0.5n 0.1p
rusage traniter
write tran.raw v(load0) v(load90) v(load180) v(load270)
.endc
.end
