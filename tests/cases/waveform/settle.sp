* generator of growing.raw and drifting.raw (ngspice -b settle.sp)
* growing.raw: every amplitude rises by 10% over the record. drifting.raw: the frequency rises by 0.5%.
.param growth=0.1 sweep=0
.func envelope() {0.2*(1 + growth*(time - 0.545n)/0.555n)}
.func phase() {2*pi*(80g*time + 0.5*sweep*time*time)}

bl0 load0 0 v = envelope()*sin(phase())
bl90 load90 0 v = envelope()*sin(phase() - pi/2)
bl180 load180 0 v = envelope()*sin(phase() - pi)
bl270 load270 0 v = envelope()*sin(phase() - 3*pi/2)

.control
tran 0.5p 1.1n 0.545n 0.5p
write growing.raw v(load0) v(load90) v(load180) v(load270)

alterparam growth=0
alterparam sweep=7.2e17
reset
tran 0.5p 1.1n 0.545n 0.5p
write drifting.raw v(load0) v(load90) v(load180) v(load270)
.endc
.end
