* osc: VCO transient at vtune 0.5, 1.65 and 2.8 V, started 20 degrees off quadrature
.param vtune=1.65
vvcc vcc 0 {vdd}
vvt vtune 0 {vtune}
xdut out0 out90 out180 out270 out160p out160n vtune vcc 0 vco

* LOADS
cblock0 out0 load0 10p
rload0 load0 0 50
cblock90 out90 load90 10p
rload90 load90 0 50
cblock180 out180 load180 10p
rload180 load180 0 50
cblock270 out270 load270 10p
rload270 load270 0 50
cblock160p out160p load160p 10p
cblock160n out160n load160n 10p
rload160 load160p load160n 100
rleak160p load160p 0 100k
rleak160n load160n 0 100k

* KICK
* 1 mA pulses into the four bases a quarter period of 80 GHz apart, pair B 20 degrees late.
ikick0 0 xdut.base0 pulse(0 1m 5.0000p 0.5p 0.5p 1p 1)
ikick1 0 xdut.base1 pulse(0 1m 8.8194p 0.5p 0.5p 1p 1)
ikick2 0 xdut.base2 pulse(0 1m 11.2500p 0.5p 0.5p 1p 1)
ikick3 0 xdut.base3 pulse(0 1m 15.0694p 0.5p 0.5p 1p 1)

.include benches/transient.spice

.control
alterparam vtune = 0.5
reset
run
write osc_1.raw
alterparam vtune = 1.65
reset
run
write osc_2.raw
alterparam vtune = 2.8
reset
run
write osc_3.raw
.endc
.end
