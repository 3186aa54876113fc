* vco_quarter as our extraction writes it, cut down to a few nets, for the wiring budget tests
.subckt vco_quarter base s x vcb tb gate_bias well p160 out gnd
xcore coll base__xcore emit gnd npn13G2 Nx=4
xcc base__xcc gate cap_cmim w=10u l=10u
Rw0 base__xcore base 1.2
Rw1 base__xcc base 0.4
Cw0 base gnd 3.0f
Cw1 base__xcc gnd 2.5e-15
Cw2 base__xcore gnd 1.5f
Cw3 gate gnd 4f
Cw4 emit gnd 0.002p
Cw5 base emit 0.5f
.ends vco_quarter
