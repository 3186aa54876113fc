* copy of the generated VCO cell, as a fixed input of the drawing tests

.subckt vco_quarter base s x vcb tb gate_bias well p160 out gnd
xcoil s base gnd inductor2 w=4u s=2u d=19.57u nr_r=1 lead=24.285u
xcore coll base emit gnd npn13G2 Nx=4
xcasc out vcb coll gnd npn13G2 Nx=4
xtail emit tb tail_e gnd npn13G2 Nx=4
xrdeg tail_e gnd gnd rppd w=20u l=1.015u
xc2 x emit cap_cmim w=5.09u l=5.09u
xcc base gate cap_cmim w=10.26u l=10.26u
xvar local_well gate local_well local_well sg13_lv_nmos w=39u l=0.2u ng=39
xrgate gate gate_bias gnd rppd w=0.5u l=9.46u
xrwell local_well well gnd rppd w=0.5u l=19.19u
xcwell local_well gnd cap_cmim w=36.46u l=36.46u
xrload out p160 gnd rppd w=14u l=2.425u
.ends vco_quarter

.subckt vco_bias vcc vcb sref tb gnd
* PTAT REFERENCE
xpa na pg vcc vcc sg13_hv_pmos w=40u l=1u ng=8
xpb pg pg vcc vcc sg13_hv_pmos w=40u l=1u ng=8
xqa na na gnd gnd npn13G2 Nx=1
xnb pg sref cb gnd sg13_hv_nmos w=10u l=0.5u ng=2
xqb cb na eb gnd npn13G2 Nx=8
xrptat eb gnd gnd rppd w=4u l=4.18u
xrstart vcc na gnd rppd w=0.5u l=194.345u
* TAIL MIRROR
xpc tb pg vcc vcc sg13_hv_pmos w=80u l=1u ng=16
xqm tb tb tme gnd npn13G2 Nx=1
xrm tme gnd gnd rppd w=4u l=6.035u
xctb tb gnd cap_cmim w=36.46u l=36.46u
* CASCODE AND STAR REFERENCES
xra vcc vcb gnd rppd w=4u l=3u
xrb vcb sref gnd rppd w=4u l=5.4u
xrc sref gnd gnd rppd w=4u l=10.905u
xccb vcb gnd cap_cmim w=36.46u l=36.46u
xcsr sref gnd cap_cmim w=36.46u l=36.46u
.ends vco_bias

.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xq0 base0 s xa vcb tb gate_bias well out160p out0 gnd vco_quarter
xq1 base1 s xb vcb tb gate_bias well out160n out90 gnd vco_quarter
xq2 base2 s xa vcb tb gate_bias well out160p out180 gnd vco_quarter
xq3 base3 s xb vcb tb gate_bias well out160n out270 gnd vco_quarter
xbias vcc vcb sref tb gnd vco_bias
* PAIR NODES
xrxa xa gnd gnd rppd w=0.5u l=3.62u
xrxb xb gnd gnd rppd w=0.5u l=3.62u
* STAR TERMINATION
xrs s sref gnd rppd w=1u l=0.89u
xcs s gnd cap_cmim w=7.69u l=7.69u
* 160 GHZ FEEDS
xl160a vcc out160p gnd inductor2 w=4u s=2u d=32.67u nr_r=1
xl160b vcc out160n gnd inductor2 w=4u s=2u d=32.67u nr_r=1
* VARACTOR BIAS
xrg1 vcc gate_bias gnd rppd w=0.5u l=61.37u
xrg2 gate_bias gnd gnd rppd w=0.5u l=15.935u
xcg gate_bias gnd cap_cmim w=36.46u l=36.46u
xrw1 vtune well gnd rppd w=0.5u l=64.035u
xrw2 well gnd gnd rppd w=0.5u l=13.265u
xcw well gnd cap_cmim w=36.46u l=36.46u
.ends vco
