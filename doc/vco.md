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
5. S network and feed coils. See the sections below.
6. Start-up. The impedance into the base of quarter 0 at 80 GHz, with the coils of pair A opened and the varactor branch and bias feeds in place, gives the negative resistance of the core. Its ratio to the coil's series resistance must be at least 2 at slow_hot at both tuning ends, or the sizer stops.
7. Headroom. Operating points at slow_hot (3.135 V) and fast_cold (3.465 V), with the extremes of the corner transients, give the table below. Any HBT over 1.6 V, or a tail under 0.3 V, stops the sizer.

## Coil model

The tank coil is sized by the current sheet, the model of record. The Greenhouse sum of the same coil gives a lower inductance, so the band that the VCO would have with the Greenhouse value is given in the section on model risk.
