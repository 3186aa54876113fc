* bias generator and varactor bias of another sizing, for the layout tests

.subckt vco_bias vcc vcb sref tb gnd
* PTAT REFERENCE
xpa na pg vcc vcc sg13_hv_pmos w=40u l=1u ng=8
xpb pg pg vcc vcc sg13_hv_pmos w=40u l=1u ng=8
xqa na na gnd gnd npn13G2 Nx=1
xnb pg sref cb gnd sg13_hv_nmos w=10u l=0.5u ng=2
xqb cb na eb gnd npn13G2 Nx=6
xrptat eb gnd gnd rppd w=4u l=4.18u
xrstart vcc na gnd rppd w=0.5u l=150.2u
* TAIL MIRROR
xpc tb pg vcc vcc sg13_hv_pmos w=60u l=1u ng=12
xqm tb tb tme gnd npn13G2 Nx=1
xrm tme gnd gnd rppd w=4u l=6.035u
xctb tb gnd cap_cmim w=30u l=30u
* CASCODE AND STAR REFERENCES
xra vcc vcb gnd rppd w=4u l=3u
xrb vcb sref gnd rppd w=4u l=5.4u
xrc sref gnd gnd rppd w=4u l=14.1u
xccb vcb gnd cap_cmim w=36.46u l=36.46u
xcsr sref gnd cap_cmim w=36.46u l=36.46u
.ends vco_bias

.subckt vco out0 out90 out180 out270 out160p out160n vtune vcc gnd
xbias vcc vcb sref tb gnd vco_bias
xl160a vcc out160p gnd inductor2 w=4u s=2u d=32.67u nr_r=1
* VARACTOR BIAS
xrg1 vcc gate_bias gnd rppd w=0.5u l=40.5u
xrg2 gate_bias gnd gnd rppd w=0.5u l=15.935u
xcg gate_bias gnd cap_cmim w=36.46u l=36.46u
xrw1 vtune well gnd rppd w=0.5u l=64.035u
xrw2 well gnd gnd rppd w=0.5u l=13.265u
xcw well gnd cap_cmim w=25u l=25u
.ends vco
