* four kit devices, wired for the extraction tests

.subckt trio coll base emit top bot gnd nd ng ns
xq coll base emit gnd npn13G2 Nx=2
xc top bot cap_cmim w=5.09u l=5.09u
xr top emit gnd rppd w=0.5u l=9.46u
xm nd ng ns gnd sg13_lv_nmos w=2u l=0.2u ng=2
.ends trio
