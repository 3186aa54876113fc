* generator of osc_1.raw and osc_2.raw (ngspice -b osc.sp)
* Ideal sources on the nets that tests/cases/waveform/cells.spice names. The two quarters swap their
* waveforms between the runs, so each worst case moves from xq0 to xq1.
.param case=0
.func pick(first, second) {first*(1 - case) + second*case}

* QUARTER WAVEFORMS (DC, peak)
.param ac_dc=2.0 ac_pk=0.4 ae_dc=0.6 ae_pk=0.1 at_dc=1.5 at_pk=0.3 ao_dc=2.8 ao_pk=0.2
.param bc_dc=2.1 bc_pk=0.3 be_dc=0.7 be_pk=0.05 bt_dc=1.6 bt_pk=0.1 bo_dc=2.9 bo_pk=0.1

.subckt fake_quarter out tank vbias vcc gnd c_dc=0 c_pk=0 e_dc=0 e_pk=0 t_dc=0 t_pk=0 o_dc=0 o_pk=0
vc c gnd sin({c_dc} {c_pk} 80g)
ve e gnd sin({e_dc} {e_pk} 80g)
vt tank gnd sin({t_dc} {t_pk} 80g)
vo out gnd sin({o_dc} {o_pk} 80g)
.ends fake_quarter

.subckt fake_bias vcc gnd ref
vtop top gnd 1.9
vref ref gnd 0.9
.ends fake_bias

.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 out0 tank0 vbias vcc gnd fake_quarter c_dc={pick(ac_dc, bc_dc)} c_pk={pick(ac_pk, bc_pk)}
+ e_dc={pick(ae_dc, be_dc)} e_pk={pick(ae_pk, be_pk)} t_dc={pick(at_dc, bt_dc)} t_pk={pick(at_pk, bt_pk)}
+ o_dc={pick(ao_dc, bo_dc)} o_pk={pick(ao_pk, bo_pk)}
xq1 out90 tank90 vbias vcc gnd fake_quarter c_dc={pick(bc_dc, ac_dc)} c_pk={pick(bc_pk, ac_pk)}
+ e_dc={pick(be_dc, ae_dc)} e_pk={pick(be_pk, ae_pk)} t_dc={pick(bt_dc, at_dc)} t_pk={pick(bt_pk, at_pk)}
+ o_dc={pick(bo_dc, ao_dc)} o_pk={pick(bo_pk, ao_pk)}
vtune_divided tune gnd 0.6
xbias vcc gnd vbias fake_bias
r180 out180 gnd 1k
r270 out270 gnd 1k
r160p out160p gnd 1k
r160n out160n gnd 1k
rvtune vtune gnd 1meg
.ends vco

* TESTBENCH NETS
vvcc vcc 0 3.3
rvcc vcc 0 {pick(100, 66)}
vvtune vtune 0 {pick(0.5, 2.8)}
xdut out0 out90 out180 out270 out160p out160n vtune vcc 0 vco

vl0 load0 0 sin(0 0.2 80g 0 0 0)
vl90 load90 0 sin(0 {pick(0.19, 0.21)} 80g 0 0 {pick(-90, -270)})
vl180 load180 0 sin(0 {pick(0.21, 0.19)} 80g 0 0 -180)
vl270 load270 0 sin(0 0.2 80g 0 0 {pick(-270, -92)})
bl160p load160p 0 v = 0.03*sin(2*pi*80g*time) + pick(0.05, 0.025)*sin(4*pi*80g*time)
bl160n load160n 0 v = 0.03*sin(2*pi*80g*time) - pick(0.05, 0.025)*sin(4*pi*80g*time)

.control
tran 0.5p 1.1n 0.545n 0.5p
write osc_1.raw v(load0) v(load90) v(load180) v(load270) v(load160p) v(load160n) v(vtune) i(vvcc)
+ v(out0) v(out90) v(vcc) v(xdut.tank0) v(xdut.tank90) v(xdut.vbias) v(xdut.xq0.c) v(xdut.xq0.e)
+ v(xdut.xq1.c) v(xdut.xq1.e) v(xdut.tune) v(xdut.xbias.top)

alterparam case=1
reset
tran 0.5p 1.1n 0.545n 0.5p
write osc_2.raw v(load0) v(load90) v(load180) v(load270) v(load160p) v(load160n) v(vtune) i(vvcc)
+ v(out0) v(out90) v(vcc) v(xdut.tank0) v(xdut.tank90) v(xdut.vbias) v(xdut.xq0.c) v(xdut.xq0.e)
+ v(xdut.xq1.c) v(xdut.xq1.e) v(xdut.tune) v(xdut.xbias.top)
.endc
.end
