# 80 GHz quadrature VCO

The VCO is four identical quarter cells around a star centre S. Each quarter is a Colpitts stage: an npn13G2 core whose base coil runs to S, C2 from the emitter to the pair node, an npn13G2 tail source, an npn13G2 cascode and an rppd collector load. Quarters 0 and 2 form pair A and quarters 1 and 3 pair B. The pairs are coupled only through the common-mode networks at S, which make the in-phase state lossy at the second harmonic, so the fundamentals settle in quadrature. The cell `vco` in `cells/vco.spice` is written by the sizer (`make vco`, which runs `ondloopsizer size`) from `designs/vco.toml` and the HBT sweep. It holds only kit devices and our `inductor2` coils; the bench supplies vcc, vtune, the loads and their DC blocks.

This note is the start of the datasheet. Every figure names the run that made it. The layout is not drawn yet, so every figure here is of the schematic.

## Ports

| Port | Direction | Function |
|---|---|---|
| out0, out90, out180, out270 | output | 80 GHz outputs, open collector into 50 ohm through a DC block |
| out160p, out160n | output | differential 160 GHz output, the common nodes of each pair's collector loads |
| vtune | input | tuning voltage, 0.5 to 2.8 V |
| vcc, gnd | supply | 3.3 V |

The quadrature sequence is set at start-up. Both senses are stable, so a system must not rely on out90 leading or lagging out0. The 160 GHz output and the 0/180 degree pairs do not depend on the sequence.

## Circuit

Each quarter holds:

- the core HBT, its base coil to S (one-turn square `inductor2` on TopMetal2), and C2 (cap_cmim) from its emitter to the pair node XA or XB;
- the tail HBT with an rppd degeneration of 0.1 V;
- the cascode HBT, whose base line is common to all quarters, and the rppd load from its collector to the pair's 160 GHz node;
- the varactor, an sg13_lv_nmos whose source, drain and body sit on a local well node, coupled to the base by a cap_cmim. The gate is fed from the gate bias line through 20 kohm. The local well has its own 2 pF decoupling and a 10 kohm feed from the tuning line.

The local well decoupling was added after an early version with one shared well node drifted towards the in-phase state at the bottom of the tuning range. There the varactors are deepest in inversion, and a shared channel node coupled the four quarters at the second harmonic.

The top cell adds the bias generator, the pair-node feeds (2 kohm rppd to ground, so that XA and XB float at f0), the S network, the two 160 GHz feed coils from vcc and the two varactor dividers.

The bias generator is a PTAT reference: two npn13G2 (Nx 1 and Nx 8) with an sg13_hv_pmos mirror, an sg13_hv_nmos cascode that keeps the larger HBT under its breakdown voltage, and an rppd start-up path. A third mirror leg feeds a diode-connected npn13G2 whose base line drives the four tails. The cascode base line and the S reference come from one rppd divider from vcc, decoupled by cap_cmim. Every HBT of the bias runs at a Vce of 0.9 V or less.

The tuning input reaches the varactors through a divider of 0.174, which sets the local wells between 0.09 and 0.49 V. The gates sit at 0.69 V from a divider on vcc, so the gate-to-channel voltage spans 0.6 to 0.2 V over the input range. This window lies on the steep part of the varactor's C-V curve, away from strong inversion. The slow MOS corner then moves the varactor against the slow HBT and capacitor corners, which narrows the frequency spread at the top of the band.

## Sizing

The sizer works in the order of the plan's procedure. Its own ngspice runs each use a folder of their own under `build/vco/work` and one thread, and the transients run in parallel.

1. Branch current and emitters. Every HBT gets the largest Nx whose current per emitter keeps at least 93% of the peak fT of the sweep. At 6 mA this is Nx = 4 for the core, cascode and tail (1.5 mA per emitter, against the band of 1.38 to 3.0 mA).
2. Bias. Operating points at tt set the PTAT resistor for 250 uA, the mirror resistor for the tail current, and the divider for the cascode base at vcc less 0.55 V and S at vcc less 1.5 V, with the base currents counted.
3. C1 and C2. C1 is the core's base-emitter capacitance at its operating point, and C2 is 0.9 times C1.
4. Band. A varactor sweep at 80 GHz gives the capacitance per um at both ends of the window. Short transients (3 ns) at tt, slow_hot and fast_cold at both tuning ends give the corner spread of each end, and the sizer sets targets at tt that keep 0.6% from every band limit at every corner. It then sets the varactor width and the coupling capacitor from the capacitance that the tank needs at each end, and repeats until both ends lie within 0.3% of their targets.
5. S network and feed coils. See the section on the S network below. Each feed coil is the one-turn coil that resonates at 2 f0 with the capacitance of its node, measured with the feed coils opened.
6. Start-up. The impedance into the base of quarter 0 at 80 GHz, with the coils of pair A opened and the varactor branch and bias feeds in place, gives the negative resistance of the core. Its ratio to the coil's series resistance must be at least 2 at slow_hot at both tuning ends, or the sizer stops.
7. Headroom. Operating points at slow_hot (3.135 V) and fast_cold (3.465 V), with the extremes of the corner transients, give the table below. Any HBT over 1.6 V, or a tail under 0.3 V, stops the sizer.

The sizer's transients use a 0.1 ps step and 3 ns, to keep `make vco` short; the benches use 0.05 ps and 6 ns. The band margin of 0.6% covers the difference, which was 0.12% in f0 at tt (time-step study below).

Output of `make vco` (`build/vco/sizing.json`) on the default design:

| Part | Value |
|---|---|
| Branch current at tt | 6.0 mA, Nx 4 for core, cascode and tail (1.5 mA per emitter) |
| Tank coil | square, one turn, w 4 um, s 2 um, d 23.87 um: 60.0 pH by the current sheet, Q 35 at 80 GHz |
| C1 (core base-emitter at tt) | 44.1 fF |
| C2 | 39.7 fF (cap_cmim 5.09 um square) |
| Varactor | sg13_lv_nmos 39 um / 0.2 um in 39 fingers |
| Coupling capacitor | 161.2 fF (cap_cmim 10.315 um square) |
| Gate bias, well divider | 0.687 V from vcc, 0.174 of vtune |
| Star capacitor and feed | 90.2 fF, 300 ohm from the S reference |
| 160 GHz feed coils | square, one turn, w 4 um, s 2 um, d 32.66 um, for 11.4 fF at out160p |
| Reference, tail mirror | 250 uA PTAT, rppd 288.8 ohm and 409.1 ohm |
| Supply current at tt (operating point) | 27.5 mA |

The varactor sweep of the sizer (10 um / 0.2 um in 10 fingers, tt, 80 GHz):

| Gate to channel (V) | 0.0 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| C (fF) | 10.80 | 10.86 | 11.82 | 16.79 | 20.81 | 22.56 | 24.06 | 24.76 |
| Q | 28.3 | 28.1 | 25.8 | 18.1 | 14.6 | 13.5 | 12.6 | 12.3 |

## Headroom

Operating points of `make vco` at the supply extremes, with the least and largest values of the sizer's 3 ns transients at both tuning ends and mid tuning (quarter 0):

| Element | slow_hot, 3.135 V | fast_cold, 3.465 V |
|---|---|---|
| Tail Vce at rest, least, peak | 0.694, 0.420, 1.027 V | 0.894, 0.522, 1.443 V |
| Degeneration drop | 0.105 V | 0.089 V |
| Core Vce at rest, peak | 0.948, 1.423 V | 0.987, 1.534 V |
| Cascode Vce at rest, peak | 1.059, 1.282 V | 1.223, 1.457 V |
| Load drop | 0.316 V | 0.260 V |
| Base-collector peak of the core | 0.348 V | 0.557 V |
| Largest Vce of a bias HBT | 0.763 V | 0.881 V |

Every HBT stays under the 1.6 V breakdown row and the tail above 0.3 V. The divider is proportional to vcc, so the 0.33 V supply step is shared between the tail and the cascode rather than landing on the tail alone. The core rests at 0.95 V, below the plan's 1.1 V, because C2 below C1 lets the emitter swing about 0.55 V. The cost is a forward base-collector voltage of up to 0.56 V at the current peak at fast_cold.

## Start-up

The one-port into the core base at 80 GHz and slow_hot (`make vco`):

| vtune | Core | Coil | Ratio |
|---|---|---|---|
| 0.5 V | -2.46 ohm | 0.85 ohm | 2.89 |
| 2.8 V | -5.57 ohm | 0.85 ohm | 6.53 |

The low end is the weaker, because the varactor branch is largest there and its Q is lowest.

## S network

In the quadrature state the second harmonics of the two pairs are in antiphase and cancel at S, so S carries only the fourth harmonic. In the in-phase state they add at S. Seen from the bases of one pair in that state, the two coils (L/2) and half the S capacitor form a series branch, shunted by the pair's common-mode base capacitance (2 Cb). The sizer places the parallel resonance of this network, w^2 = (2/L)(2/Cs + 1/(2Cb)), at 0.975 of the middle of the second-harmonic band at tt (162.3 GHz), with Cb measured at that frequency (66.9 fF). Near that resonance the in-phase mode sees a high, lossy impedance at its second harmonic.

The impedance into S with the termination in place (`make vco`, tt, vtune 1.65 V):

| Frequency | Impedance |
|---|---|
| 160 GHz | 129.5 + 46.3j ohm |
| 320 GHz | 0.28 - 6.83j ohm |

This is the opposite of the plan's first rule, which kept the resonances away from 2 f0. With the resonance at 126 GHz (175 fF), below the 148 to 176 GHz band of 2 f0, the pairs drifted towards in phase at fast_cold at both tuning ends; at 60 fF and at 120 fF other corners failed. The fourth harmonic sees a low impedance, away from any resonance.

## Coil model

The tank coil is sized by the current sheet, the model of record. The Greenhouse sum of the same coil gives 44.8 pH instead of 60.0 pH, so the band that the VCO would have with the Greenhouse value is given in the section on model risk.
