* coils of a four-quarter oscillator, for the coil layout rule tests

.subckt quarter base s gnd
xcoil s base gnd inductor2 w=3u s=2u d=20u nr_r=1
.ends quarter

.subckt vco p160 n160 vcc gnd
xq0 base0 s gnd quarter
xq1 base1 s gnd quarter
xq2 base2 s gnd quarter
xq3 base3 s gnd quarter
xl160a vcc p160 gnd inductor2 w=4u s=2u d=32u nr_r=1
xl160b vcc n160 gnd inductor2 w=4u s=2u d=32u nr_r=1
.ends vco
