* a quarter cell without the vco cell around it
.subckt vco_quarter base out gnd
xcore out base emit gnd npn13G2 Nx=4
xtail emit base gnd gnd npn13G2 Nx=4
.ends vco_quarter
