* quarter cell at one fixed sizing, for the layout tests

.subckt vco_quarter base s x vcb tb gate_bias well p160 out gnd
xcoil base s gnd inductor2 w=4u s=2u d=19.57u nr_r=1 lead=24.285u
xcore coll base emit gnd npn13G2 Nx=4
xcasc out vcb coll gnd npn13G2 Nx=4
xtail emit tb tail_e gnd npn13G2 Nx=4
xrdeg tail_e gnd gnd rppd w=20u l=1.015u
xc2 x emit cap_cmim w=5.09u l=5.09u
xcc base gate cap_cmim w=10.315u l=10.315u
xvar local_well gate local_well local_well sg13_lv_nmos w=39u l=0.2u ng=39
xrgate gate gate_bias gnd rppd w=0.5u l=9.46u
xrwell local_well well gnd rppd w=0.5u l=19.19u
xcwell local_well gnd cap_cmim w=36.46u l=36.46u
xrload out p160 gnd rppd w=14u l=2.425u
.ends vco_quarter
