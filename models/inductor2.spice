.subckt inductor2 p m sub w=2.5u s=2u d=15u nr_r=1 shunts=1 fskin=80e9 octagon=0 lead=0

* TOPMETAL2 AND SUBSTRATE
.param rho=3.3e-8 thick=3e-6 mu0=1.2566370614e-6 piconst=3.14159265359
.param coxarea=3.1800126e-6 csubarea=1.4048645e-7 gsubarea=2666.6667

* GEOMETRY
.param ratio={1 + octagon*(0.41421356 - 1)} sides={4 + 4*octagon}
.param outer={d + 2*nr_r*w + 2*(nr_r - 1)*s}
.param davg={(outer + d)/2} fill={(outer - d)/(outer + d)}
.param length={sides*ratio*(nr_r*(d + w) + (w + s)*nr_r*(nr_r - 1)) - (s + w)}
.param area={length*w}

* CURRENT SHEET
.param c1={1.27 - 0.20*octagon} c2={2.07 + 0.22*octagon}
.param c3={0.18 - 0.18*octagon} c4={0.13 + 0.06*octagon}
.param lsheet={mu0*nr_r*nr_r*davg*c1/2*(ln(c2/fill) + c3*fill + c4*fill*fill)}

* SKIN EFFECT
* R is fixed at fskin, so an AC sweep or transient sees the resistance of that one frequency.
.param delta={sqrt(rho/(piconst*fskin*mu0))}
.param across={delta*(1 - exp(-w/(2*delta)))} down={delta*(1 - exp(-thick/(2*delta)))}
.param rs={rho*length/(w*thick - (w - 2*across)*(thick - 2*down))}

* FEED LEADS
* The TopMetal2 leads outside the marker, both together, as one straight bar (Grover). An extracted netlist
* carries their resistance and capacitance as wiring, so only the schematic (shunts = 1) adds their resistance.
.param leadx={max(lead, 1e-6)}
.param llead={mu0/(2*piconst)*leadx*(ln(2*leadx/(w + thick)) + 0.50049 + (w + thick)/(3*leadx))}
.param rlead={shunts*rho*leadx/(w*thick - (w - 2*across)*(thick - 2*down)) + 1e-6}
.if (lead > 0)
L3 p pa {llead/2}
R3 pa pl {rlead/2}
L4 ma m {llead/2}
R4 ml ma {rlead/2}
.else
R3 p pl 1e-6
R4 ml m 1e-6
.endif

* SERIES BRANCH
L1 pl n1 {lsheet/2}
R1 n1 mid {rs/2}
L2 mid n2 {lsheet/2}
R2 n2 ml {rs/2}

* SHUNTS
* They are left out rather than set to zero, because an extracted netlist carries them as wiring capacitors.
.if (shunts == 1)
Cox1 pl x1 {coxarea*area/4}
Csub1 x1 sub {csubarea*area/4}
Rsub1 x1 sub {1/(gsubarea*area/4)}
Cox2 mid x2 {coxarea*area/2}
Csub2 x2 sub {csubarea*area/2}
Rsub2 x2 sub {1/(gsubarea*area/2)}
Cox3 ml x3 {coxarea*area/4}
Csub3 x3 sub {csubarea*area/4}
Rsub3 x3 sub {1/(gsubarea*area/4)}
.endif

.ends inductor2
