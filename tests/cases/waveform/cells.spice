* cells of the post test, with the instance and net names of the VCO around ideal sources
.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 out0 tank0 vbias vcc gnd vco_quarter
xq1 out90 tank90 vbias
+ vcc gnd vco_quarter
xvar0 tune tank0 tune tune sg13_lv_nmos w=10u l=0.2u ng=10
xvar90 tune tank90 tune tune sg13_lv_nmos w = 10u l = 0.2u ng = 10 ; spaces around the equals signs
xdivider vtune tune gnd rppd w=1u l=20u
xbias vcc gnd vbias vco_bias
.ends vco

.subckt vco_quarter out tank vbias vcc gnd
* core base on the tank, cascode base on vcc
xcore c tank e gnd npn13G2 Nx=4
xcasc out vcc c gnd npn13G2 Nx=4 $ cascode
xtail e vbias 0 gnd npn13G2 Nx=8
xfeedback tank e cap_cmim w=5u l=5u
.ends vco_quarter

.subckt vco_bias vcc gnd ref
xmirror ref ref gnd gnd npn13G2 Nx=1
xsource ref ref top top sg13_lv_pmos w=2u l=0.13u
.ends vco_bias
