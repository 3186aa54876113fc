* the two quarters of reference.spice flattened as our extraction names them, one core in two parts
.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
Xq0.xcore out0 vtune q0_emit gnd npn13G2 Nx=4
Xq0.xtail q0_emit vtune gnd gnd npn13G2 Nx=2
Xq1.xcore_1 out90 vtune q1_emit gnd npn13G2 Nx=2
Xq1.xcore_2 out90 vtune q1_emit gnd npn13G2 Nx=2
Xq1.xtail q1_emit vtune gnd gnd npn13G2 Nx=1 m=2
Xbias.xqm vtune vtune gnd gnd npn13G2 Nx=1
Rw0 q0_emit q1_emit 1.5
Cw0 q0_emit gnd 2f
.ends vco
