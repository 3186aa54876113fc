* two quarters and a bias reference
.subckt vco_quarter base out gnd
xcore out base emit gnd npn13G2 Nx=4
xtail emit base gnd gnd npn13G2 Nx=2
.ends vco_quarter

.subckt vco_bias tb gnd
xqm tb tb gnd gnd npn13G2 Nx=1
.ends vco_bias

.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 vtune out0 gnd vco_quarter
xq1 vtune out90 gnd vco_quarter
xbias vtune gnd vco_bias
.ends vco
