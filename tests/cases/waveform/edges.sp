* generator of falling.raw (ngspice -b edges.sp)
* Trapezoids of 12.5 ps whose falling edges are in quadrature, while the rising edge of out90 comes 10 degrees early.
vl0 load0 0 pulse(-0.2 0.2 0 1p 1p 5.25p 12.5p)
vl90 load90 0 pulse(-0.2 0.2 2.7778p 1p 1p 5.5972p 12.5p)
vl180 load180 0 pulse(-0.2 0.2 6.25p 1p 1p 5.25p 12.5p)
vl270 load270 0 pulse(-0.2 0.2 9.375p 1p 1p 5.25p 12.5p)

.control
tran 0.5p 1.1n 0.545n
write falling.raw v(load0) v(load90) v(load180) v(load270)
.endc
.end
