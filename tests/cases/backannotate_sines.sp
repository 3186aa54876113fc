* generator of schematic_1.raw to schematic_3.raw and extracted_1.raw to extracted_3.raw (ngspice -b backannotate_sines.sp)
.param f=78g a=0.2 lag90=90

vl0 load0 0 sin(0 {a} {f} 0 0 0)
vl90 load90 0 sin(0 {a} {f} 0 0 {-lag90})
vl180 load180 0 sin(0 {a} {f} 0 0 -180)
vl270 load270 0 sin(0 {a} {f} 0 0 -270)

.control
tran 0.5p 1.1n 0.545n
write schematic_1.raw v(load0) v(load90) v(load180) v(load270)

alterparam f=77.5g
alterparam a=0.19
alterparam lag90=91
reset
tran 0.5p 1.1n 0.545n
write extracted_1.raw v(load0) v(load90) v(load180) v(load270)

alterparam f=80g
alterparam a=0.2
alterparam lag90=92
reset
tran 0.5p 1.1n 0.545n
write schematic_2.raw v(load0) v(load90) v(load180) v(load270)

alterparam f=80.2g
alterparam a=0.205
alterparam lag90=90.5
reset
tran 0.5p 1.1n 0.545n
write extracted_2.raw v(load0) v(load90) v(load180) v(load270)

alterparam f=82g
alterparam a=0.2
alterparam lag90=90
reset
tran 0.5p 1.1n 0.545n
write schematic_3.raw v(load0) v(load90) v(load180) v(load270)

alterparam f=81.6g
reset
tran 0.5p 1.1n 0.545n
write extracted_3.raw v(load0) v(load90) v(load180) v(load270)
.endc
.end
