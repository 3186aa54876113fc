# 80 GHz quadrature VCO

The VCO is four identical quarter cells around a star centre S. Each quarter is a Colpitts stage: an npn13G2 core whose base coil runs to S, C2 from the emitter to the pair node, an npn13G2 tail source, an npn13G2 cascode and an rppd collector load. Quarters 0 and 2 form pair A and quarters 1 and 3 pair B. The pairs are coupled through the common-mode network at S, which makes the in-phase state lossy at the second harmonic, so the fundamentals settle in quadrature. The cell `vco` in `cells/vco.spice` is written by the sizer (`make vco`, which runs `ondloopsizer size`) from `designs/vco.toml` and the HBT sweep. It holds only kit devices and our `inductor2` coils; the bench supplies vcc, vtune, the loads and their DC blocks.

This note is the start of the datasheet. Every figure names the run that made it, and a run made at the first bench setting (before the convergence study) says so. The quarter cell and the whole VCO are drawn, extracted and signed off as cells (sections Quarter layout to Figures after extraction). The specification rows are judged on the extracted VCO, which runs about 15% low in frequency and does not yet meet them.

## Ports

| Port | Direction | Function |
|---|---|---|
| out0, out90, out180, out270 | output | 80 GHz outputs, open collector into 50 ohm through a DC block |
| out160p, out160n | output | differential 160 GHz output, the common nodes of each pair's collector loads |
| vtune | input | tuning voltage, 0.5 to 2.8 V |
| vcc, gnd | supply | 3.3 V |

vcc must ramp up over a microsecond or more and must not be stepped. On a fast supply edge the cascode base line (vcb) charges through its divider and decoupling, while the collectors rise with vcc through their loads as fast as the output's DC block lets them. With small DC blocks the cascodes then pass the 1.6 V breakdown row until vcb has caught up. The largest Vce of any npn13G2 of the extracted VCO, for an edge from 0 V to the corner's supply:

| Supply edge | DC blocks | tt, vtune 1.65 V | fast_cold, vtune 2.8 V |
|---|---|---|---|
| 0.1 ns | 10 pF | 1.449 V (core) | 1.506 V (core) |
| 0.1 ns | 1 pF | 2.488 V (cascode) | 2.568 V (cascode) |
| 1 ns | 1 pF | 2.200 V (cascode) | 2.244 V (cascode) |
| 20 ns | 1 pF | 1.410 V (cascode) | 1.477 V (core) |

Run: one-off decks, which no project command repeats, on the extraction that `make vco` builds from the sources of commit a5305c2: the osc bench's loads with the DC blocks named, vcc through 0.3 ohm from a ramped source, vtune through 1 kohm, no kick, at the benches' setting with the whole record saved, for 11 ns (22 ns for the 20 ns edge). The breakdown figures elsewhere in this note come from runs that start at the operating point.

The quadrature sequence is set at start-up. Both senses are stable, so a system must not rely on out90 leading or lagging out0. The 160 GHz output and the 0/180 degree pairs do not depend on the sequence.

## Circuit

Each quarter holds:

- the core HBT, its base coil to S (one-turn square `inductor2` on TopMetal2, with its feed leads), and C2 (cap_cmim) from its emitter to the pair node XA or XB;
- the tail HBT with an rppd degeneration of 0.1 V;
- the cascode HBT, whose base line is common to all quarters, and the rppd load from its collector to the pair's 160 GHz node;
- the varactor, an sg13_lv_nmos whose source, drain and body sit on a local well node, coupled to the base by a cap_cmim. The gate is fed from the gate bias line through 5 kohm. The local well has its own 2 pF decoupling and a 10 kohm feed from the tuning line.

The local well decoupling was added after an early version with one well node for all four varactors drifted towards the in-phase state at the bottom of the tuning range, where the varactors are deepest in inversion. With a local node per quarter it does not.

The top cell adds the bias generator, the pair-node feeds (2 kohm rppd to ground, so that XA and XB float at f0), the S network, the two 160 GHz feed coils from vcc and the two varactor dividers.

The bias generator is a PTAT reference: two npn13G2 (Nx 1 and Nx 8) with an sg13_hv_pmos mirror, an sg13_hv_nmos cascode that keeps the larger HBT under its breakdown voltage, and an rppd start-up path. A third mirror leg feeds a diode-connected npn13G2 whose base line drives the four tails. The cascode base line and the S reference come from one rppd divider from vcc, decoupled by cap_cmim. Every HBT of the bias runs at a Vce of 0.9 V or less.

The tuning input reaches the varactors through a divider of 0.174, which sets the local wells between 0.09 and 0.49 V. The gates sit at 0.69 V from a divider on vcc, so the gate-to-channel voltage spans 0.6 to 0.2 V over the input range. This window lies on the steep part of the varactor's C-V curve, away from strong inversion. The slow MOS corner then moves the varactor against the slow HBT and capacitor corners, which narrows the frequency spread at the top of the band.

## Sizing

The sizer works in the order of the plan's procedure. Its own ngspice runs each use a folder of their own under `build/vco/work` and one thread, and the transients run in parallel.

1. Branch current and emitters. Every HBT gets the largest Nx whose current per emitter keeps at least 93% of the peak fT of the sweep. At 6 mA this is Nx = 4 for the core, cascode and tail (1.5 mA per emitter, against the band of 1.38 to 3.0 mA).
2. Bias. Operating points at tt set the PTAT resistor for 250 uA, the mirror resistor for the tail current, and the divider for the cascode base at vcc less 0.55 V and S at vcc less 1.5 V, with the base currents counted.
3. C1 and C2. C1 is the core's base-emitter capacitance at its operating point, and C2 is 0.9 times C1.
4. Band. A varactor sweep at 80 GHz gives the capacitance per um at both ends of the window. Transients at tt, slow_hot and fast_cold at both tuning ends, with the osc bench's kick and transient setting, give the corner spread of each end, and the sizer sets targets at tt that keep 0.6% from every band limit at every corner. It then sets the varactor width and the coupling capacitor from the capacitance that the tank needs at each end, and repeats until both ends lie within 0.3% of their targets.
5. S network and feed coils. See the section on the S network below. Each feed coil is the one-turn coil that resonates at 2 f0 with the capacitance of its node, measured with the feed coils opened.
6. Start-up. The impedance into the base of quarter 0 at 80 GHz, with the coils of pair A opened and the varactor branch and bias feeds in place, gives the negative resistance of the core. Its ratio to the coil's series resistance must be at least 2 at slow_hot at both tuning ends, or the sizer stops.
7. Headroom. Operating points at slow_hot (3.135 V) and fast_cold (3.465 V), with the extremes of the corner transients, give the table below. Any HBT over 1.6 V, or a tail under 0.3 V, stops the sizer.

The sizer's transients are the osc bench's own: its kick and the transient setting that the bench includes (section Bench settings and the convergence study), so the band that the sizer places is the one that the benches measure, without a margin for a coarser run. At tt the sizer puts the band at 77.12 to 85.70 GHz in three steps (at the first setting, 3 ns of gear at 0.1 ps and reltol 1e-3, it was 77.11 to 85.66 GHz).

Output of `make vco` (`build/vco/sizing.json`) on the default design, commit 1d646a5:

| Part | Value |
|---|---|
| Branch current at tt | 6.0 mA, Nx 4 for core, cascode and tail (1.5 mA per emitter) |
| Tank coil | square, one turn, w 4 um, s 2 um, d 19.57 um: 47.7 pH by the current sheet, Q 33.6 at 80 GHz, and 24.3 um of leads (12.3 pH), 60.0 pH in all |
| C1 (core base-emitter at tt) | 44.1 fF |
| C2 | 39.7 fF (cap_cmim 5.09 um square) |
| Varactor | sg13_lv_nmos 39 um / 0.2 um in 39 fingers |
| Coupling capacitor | 159.9 fF (cap_cmim 10.275 um square) |
| Gate bias, well divider | 0.687 V from vcc, 0.174 of vtune |
| Star capacitor and feed | 89.8 fF (cap_cmim 7.685 um square), 300 ohm from the S reference |
| 160 GHz feed coils | square, one turn, w 4 um, s 2 um, d 32.67 um, for 11.4 fF at out160p |
| Reference, tail mirror | 250 uA PTAT, rppd 288.8 ohm and 409.1 ohm |
| Supply current at tt (operating point) | 27.5 mA |

The varactor sweep of the sizer (10 um / 0.2 um in 10 fingers, tt, 80 GHz):

| Gate to channel (V) | 0.0 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|
| C (fF) | 10.80 | 10.86 | 11.82 | 16.79 | 20.81 | 22.56 | 24.06 | 24.76 |
| Q | 28.3 | 28.1 | 25.8 | 18.1 | 14.6 | 13.5 | 12.6 | 12.3 |

## Headroom

Operating points of `make vco` (commit 1d646a5) at the supply extremes, with the least and largest values of the sizer's transients at both tuning ends and mid tuning (quarter 0):

| Element | slow_hot, 3.135 V | fast_cold, 3.465 V |
|---|---|---|
| Tail Vce at rest, least, peak | 0.694, 0.415, 1.019 V | 0.894, 0.517, 1.399 V |
| Degeneration drop | 0.105 V | 0.089 V |
| Core Vce at rest, peak | 0.948, 1.423 V | 0.987, 1.538 V |
| Cascode Vce at rest, peak | 1.059, 1.283 V | 1.223, 1.453 V |
| Load drop | 0.316 V | 0.260 V |
| Base-collector peak of the core | 0.343 V | 0.520 V |
| Largest Vce of a bias HBT | 0.763 V | 0.881 V |

Every HBT stays under the 1.6 V breakdown row and the tail above 0.3 V. The divider is proportional to vcc, so the 0.33 V between the supply corners is shared between the tail and the cascode rather than landing on the tail alone. The core rests at 0.95 V, below the plan's 1.1 V, because C2 below C1 lets the emitter swing about 0.55 V. The cost is a forward base-collector voltage of up to 0.52 V at the current peak at fast_cold (0.55 V in the sizer's first, unconverged transients).

## Start-up

The one-port into the core base at 80 GHz and slow_hot (`make vco`, commit 1d646a5):

| vtune | Core | Coil | Ratio |
|---|---|---|---|
| 0.5 V | -2.48 ohm | 0.91 ohm | 2.72 |
| 2.8 V | -5.58 ohm | 0.91 ohm | 6.13 |

The coil's loss includes the skin resistance of its leads (0.196 ohm of the 0.91 ohm). The low end is the weaker, because the varactor branch is largest there and its Q is lowest.

## S network

In the quadrature state the second harmonics of the two pairs are in antiphase and cancel at S, so S carries only the fourth harmonic. In the in-phase state they add at S. Seen from the bases of one pair in that state, the two coils (L/2) and half the S capacitor form a series branch, shunted by the pair's common-mode base capacitance (2 Cb). The sizer places the parallel resonance of this network, w^2 = (2/L)(2/Cs + 1/(2Cb)), at 0.975 of the middle of the second-harmonic band at tt (162.6 GHz), with Cb measured at that frequency (66.5 fF). Near that resonance the in-phase mode sees a high, lossy impedance at its second harmonic.

The impedance into S with the termination in place (`make vco` of commit 1d646a5, tt, vtune 1.65 V):

| Frequency | Impedance |
|---|---|
| 160 GHz | 122.8 + 50.5j ohm |
| 320 GHz | 0.28 - 6.87j ohm |

This is the opposite of the plan's first rule, which kept the resonances away from 2 f0. The fourth harmonic sees a low impedance, away from any resonance.

Run: `python -m ondloopsizer.studies star --netlist cells/vco.spice --out build/studies` on the schematic of commit 1d646a5, at the benches' setting (11 ns). The osc bench (20-degree start) with the S capacitor at the sized value, at 0.67 and 1.33 times it, and at the values that put the in-phase resonance at 0.85 and 1.15 of the middle of the 2 f0 band. Quadrature error in degrees over the last 40 periods:

| S capacitor | Resonance | tt 0.5 | tt 1.65 | tt 2.8 | slow_hot 0.5 | slow_hot 1.65 | slow_hot 2.8 | fast_cold 0.5 | fast_cold 1.65 | fast_cold 2.8 | Under 3 deg |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 59.0 fF | 1.150 | 88.48 | 0.01 | 0.00 | 89.99 | 0.06 | 89.98 | 3.34 | 0.15 | 0.02 | 5 of 9 |
| 60.2 fF (0.67 times) | 1.141 | 88.33 | 0.00 | 0.00 | 89.99 | 0.01 | 89.97 | 3.14 | 0.30 | 0.02 | 5 of 9 |
| 89.8 fF (sized) | 0.975 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.22 | 0.00 | 0.00 | 9 of 9 |
| 119.4 fF (1.33 times) | 0.880 | 0.00 | 0.03 | 0.01 | 0.00 | 0.00 | 0.00 | 89.85 | 0.03 | 89.56 | 7 of 9 |
| 132.3 fF | 0.850 | 0.00 | 0.09 | 0.01 | 0.00 | 0.00 | 0.00 | 89.20 | 0.10 | 270.38 | 7 of 9 |

The counts under 3 degrees are those of the first bench setting (6 ns, on the schematic of commit 4c339db, whose coil was sized without its leads), but not every point is. Above the band, fast_cold at 0.5 V now misses (3.34 and 3.14 degrees) where fast_cold at 1.65 V now holds. The points that the first run left unsettled or 4 to 42 degrees off quadrature now end near 90 degrees, the in-phase state.

Above the band the in-phase mode wins at slow_hot, below it at fast_cold. Only the sized value holds all nine points, so the margin on this capacitor is less than a third either way. The MIM corners (plus or minus 10%) are inside that, and the slow and fast corners above include them, but a layout that adds tens of fF at S will move the resonance. The extracted S capacitance must therefore be counted by the sizer once the layout exists.

## Figures on the schematic

Run: `signoff sim signoff/vco.toml osc --schematic` and `signoff sim signoff/vco.toml tune --schematic` on the schematic of commit 1d646a5, at the benches' present setting (trap, 0.1 ps, reltol 1e-4, 11 ns). The osc bench starts the pairs 20 degrees off quadrature and measures the last 40 periods.

| Corner | vtune (V) | f0 (GHz) | Quadrature error (deg) | Sequence | Supply (mA) | Least swing (mV) | Imbalance (dB) | Largest Vce (V) | Base-collector peak (V) | Tail least Vce (V) | Thin oxide (V) | Pout (dBm) | P2 (dBm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.50 | 77.12 | 0.001 | +1 | 27.7 | 166 | 0.000 | 1.495 | 0.503 | 0.466 | 0.917 | -5.60 | -15.1 |
| tt | 1.65 | 81.71 | 0.000 | +1 | 27.7 | 165 | 0.000 | 1.496 | 0.495 | 0.493 | 0.729 | -5.65 | -14.3 |
| tt | 2.80 | 85.70 | 0.000 | +1 | 27.7 | 167 | 0.000 | 1.484 | 0.512 | 0.516 | 0.567 | -5.55 | -14.9 |
| slow_hot | 0.50 | 74.17 | 0.001 | +1 | 26.5 | 159 | 0.000 | 1.423 | 0.344 | 0.415 | 0.817 | -6.00 | -18.9 |
| slow_hot | 1.65 | 78.88 | 0.000 | +1 | 26.5 | 157 | 0.000 | 1.411 | 0.321 | 0.437 | 0.615 | -6.10 | -18.6 |
| slow_hot | 2.80 | 82.86 | 0.000 | +1 | 26.5 | 160 | 0.000 | 1.396 | 0.336 | 0.449 | 0.443 | -5.94 | -19.4 |
| fast_cold | 0.50 | 78.59 | 0.215 | +1 | 27.0 | 154 | 0.000 | 1.514 | 0.493 | 0.518 | 0.932 | -6.25 | -14.3 |
| fast_cold | 1.65 | 83.30 | 0.001 | +1 | 27.0 | 153 | 0.000 | 1.538 | 0.511 | 0.545 | 0.762 | -6.29 | -12.6 |
| fast_cold | 2.80 | 88.10 | 0.005 | +1 | 27.1 | 155 | 0.000 | 1.541 | 0.562 | 0.576 | 0.619 | -6.19 | -11.4 |

Swing and power are of the fundamental at the 50 ohm loads, and P2 is the differential second harmonic into 100 ohm. The largest Vce is over every npn13G2 of the cell, and the thin-oxide figure over every gate terminal of the varactors.

| Corner | f_min (GHz) | f_max (GHz) | Range (%) | Kvco (GHz/V) |
|---|---|---|---|---|
| tt | 77.12 | 85.70 | 10.54 | 3.73 |
| slow_hot | 74.17 | 82.86 | 11.07 | 3.78 |
| fast_cold | 78.59 | 88.10 | 11.41 | 4.13 |

Against the specification: the band holds 79 to 81 GHz at every corner (least margin 0.41 GHz on target_low at fast_cold, 1.86 GHz on target_high at slow_hot), the quadrature error is under 0.22 degree, the largest Vce leaves 59 mV to the 1.6 V row, and the thin oxide 0.39 V to the 1.32 V row. The output-power stretch row misses -6 dBm by up to 0.29 dB at fast_cold and slow_hot. The tuning range at tt is 10.5%, under the 11.4% that the plan asked for. The band still holds at every corner, because the window of the varactor narrowed the corner spread (3.3% and 2.8% at the top of the band, against the plan's 6.4% and 2.3%).

The first bench setting (gear, 0.05 ps, reltol 1e-3, 6 ns, on the schematic of commit f4238c2, whose devices differ from today's only in the coupling and S capacitors' sides) moved these figures as follows. At the other eight points f0 moves by -0.05% to -0.09%, and by -0.12% at fast_cold and 1.65 V, which is beyond the study's 0.1%. Most of it is the trap's own offset from the reference at 0.1 ps (-0.02% to -0.08% in the study's candidates table) together with the first bench's error. At fast_cold and 0.5 V the first bench read 78.43 GHz and 0.034 degree, and the present one reads 78.59 GHz (+0.21%) and 0.215 degree, because the pairs were still closing on quadrature at 6 ns and reltol 1e-3 slowed f0 by 0.3% there. The margin on target_low fell from 0.57 to 0.41 GHz. The convergence study's reference (finest setting, 12 ns, commit 8dd3a97's schematic) reads 78.637 GHz and 0.132 degree at that point, and the f0 drift beyond 12 ns (about -0.15% at tt) is not in any of these figures.

## Mismatch

The mc bench is the osc run at vtune 1.65 V and tt with 40 fixed-seed mismatch samples. The row (at most 5 degrees in every sample) is not met. Run: `signoff sim signoff/vco.toml mc --schematic --samples 40` on the schematic of commit 1d646a5, at the benches' present setting:

| Samples measured | Least | Median | Largest | Within 5 degrees |
|---|---|---|---|---|
| 36 of 40 | 2.28 deg | 8.87 deg | 38.19 deg | 6 |

Samples 12, 21, 36 and 37 never settle: the period or the quadrature error still moves between the halves of the measured window. At the first bench setting (signoff run of commit f4238c2) the same 36 samples were measured from 2.28 to 28.44 degrees with a median of 8.99 degrees, so the least and the count within 5 degrees stand and the largest grew by 9.8 degrees. The kit's mismatch model gives every npn13G2 instance an area spread of 10% (one sigma) whatever its Nx, which moves C1 and the tail current of each quarter. The pairs then differ in frequency by more than the S coupling can pull: the locked frequency of the 36 measured samples spreads with a sigma of 0.63 GHz (80.40 to 82.99 GHz), and the coupling that has to absorb the difference between the pairs settles in 0.5 to 8 ns from an in-phase start (mode study).

The convergence study's references read samples 1 to 4 at the finest setting and 12 ns as 4.88, 3.24, 29.68 and 2.71 degrees, where this run gives 5.12, 3.07, 27.53 and 2.59 degrees. Sample 3 is still closing by about 0.1 degree per ns, and the others differ by more than the study's 0.1 degree (design review row 50).

Three attempts were recorded, each a full mc run of 40 samples through signoff:

| Attempt | Change | Measured | Range | Within 5 degrees |
|---|---|---|---|---|
| 1 | S capacitor 84 fF (resonance at the middle of the 2 f0 band), 20 kohm gate feed, 0.1 ps step (commit 5f59f2c) | 38 of 40 | 2.6 to 25.2 deg | 10 |
| 2 | S capacitor 90 fF (0.975 of the middle), otherwise as 1 (commit 51ca538) | 36 of 40 | 2.4 to 35.3 deg | 7 |
| 3 | as 2, with each core, cascode and tail split into four Nx = 1 devices, which averages the per-instance spread (netlist of 51ca538 edited in a scratch copy, `signoff sim signoff/vco.toml mc --schematic --samples 40`) | 40 of 40 | 1.6 to 27.6 deg | 20 |

Attempt 3 halved the misses but did not bring the worst sample near 5 degrees, and it rests on a property of the kit's model rather than of the silicon, so the design keeps one device per role. The row needs a coupling many times stronger than the common-mode coupling at S, for example coupling transistors between the pairs as in a conventional quadrature VCO. That is a change of topology and of the plan, left open.

## Bench settings and the convergence study

The benches leave the npn13G2 switches at the kit's defaults, as the HBT sweep does: self-heating on (selft = 1, a thermal resistance of 3260 K/W and, with the model's thermal capacitance of 1.6 pJ/K, a time constant of 5.2 ns at Nx = 4) and the excess-phase delay off (sw_nqs = 0). Self-heating stays on because each core dissipates about 6 mW and the bias point moves with it.

Every transient of the project runs at one setting, `benches/transient.spice`: trap, a 0.1 ps print and largest step, reltol = 1e-4, 11 ns, saved from 10.3 ns. The osc, tune and mc decks include it and run its `.tran` card, and the sizer, the studies and the back-annotation read it through the osc bench (`ondloopsizer.transient`). A test fails when a deck under `benches/` runs a transient of its own or sets its own method or tolerance. The post's settling test stays as the guard: a run whose window has not settled gives no figure.

### Convergence study

The first benches set no tolerance, so ngspice ran them at reltol = 1e-3 with gear at 0.05 ps for 6 ns, and there the transients were not converged. The convergence study (`python -m ondloopsizer.convergence`, the first step of `make characterise`) looks for the cheapest setting that converges. It runs the osc bench's transient, with the bench's kick, at these points:

- the schematic and the extracted VCO, at tt, slow_hot and fast_cold and at vtune 0.5, 1.65 and 2.8 V;
- mismatch samples 1 to 4 of each, at tt and 1.65 V, with the kit's mismatch models and the sample's number as the seed, as signoff draws them.

The reference of each point is the finest setting (gear, 0.025 ps, reltol 1e-5) run for 12 ns, which is more than twice the HBTs' thermal time constant. A window is what a bench of a given length measures (the last 40 periods in the 0.7 ns before its end), and it must pass the bench's settling test. Two windows agree when they keep the sequence and give f0 within 0.1%, the quadrature error within 0.1 degree and the least swing within 1%. A point's settling time is the earliest window end of its reference from which every later window agrees with the reference's last one, and a point whose reference does not settle counts for no setting.

The study works in two stages:

1. At three grid points (the schematic at tt and 1.65 V, the schematic at fast_cold and 0.5 V, which was the slowest start of the first mode study, and the extracted VCO at tt and 1.65 V) it runs all 24 settings of reltol 1e-3, 1e-4 and 1e-5, gear and trap, and 0.2, 0.1, 0.05 and 0.025 ps, for 8 ns. A setting holds numerically when its windows at 4, 4.5, ... 8 ns agree with the reference's windows at the same instants.
2. The bench's length is the longest settling time of the counted points, rounded up to 0.5 ns. The two cheapest settings that hold numerically at every grid point then run for that length at every counted point. A setting is chosen when its window agrees both with the reference at that instant and with the reference's last window, at every counted point. The cost is ngspice's count of Newton iterations, which does not depend on the load of the machine.

Run: `python -m ondloopsizer.convergence --schematic CLONE/cells/vco.spice --extracted CLONE/build/extract/vco.spice --out build/studies`, the study as committed here, where CLONE is a clean clone of commit 8dd3a97 after its `make vco`, so that the study ran on that commit's schematic and extraction (the sizing before this setting; the re-sized schematic differs only in the sides of the coupling and S capacitors, by +0.15% and -0.07%). The settling times of the references:

| Netlist | Corner | vtune (V) | Sample | f0 (GHz) | Error (deg) | Least swing (mV) | Settled at (ns) |
|---|---|---|---|---|---|---|---|
| schematic | tt | 0.5, 1.65, 2.8 | | 77.175, 81.768, 85.781 | under 0.001 | 166.0, 165.1, 167.1 | 1.25, 3.25, 1 |
| schematic | slow_hot | 0.5, 1.65, 2.8 | | 74.220, 78.931, 82.919 | under 0.001 | 158.3, 156.5, 159.5 | 2.5, 3.75, 1 |
| schematic | fast_cold | 0.5, 1.65, 2.8 | | 78.637, 83.381, 88.142 | 0.132, under 0.001, under 0.001 | 154.0, 153.3, 155.2 | 10.75, 2.5, 3 |
| schematic | tt | 1.65 | 1, 2, 3, 4 | 81.491, 81.815, 81.508, 80.511 | 4.88, 3.24, 29.68, 2.71 | 171.3, 141.3, 151.1, 179.3 | 4.5, 4.25, 11, 5 |
| extracted | tt | 1.65, 2.8 | | 69.477, 72.225 | 11.53, 16.06 | 135.5, 143.5 | 1.75, 3 |
| extracted | slow_hot | 1.65, 2.8 | | 67.131, 69.421 | 15.88, 35.76 | 111.5, 120.4 | 3, 10 |
| extracted | fast_cold | 2.8 | | 74.450 | 64.77 | 113.5 | 11 |

Eight points do not settle and count for no setting. On the extracted VCO at vtune 0.5 V, tt and slow_hot, the pairs never lock: over 12 ns f0 holds at 66.65 and 64.23 GHz while the error wanders between 3 and 90 degrees. At fast_cold the extracted VCO does not oscillate at 0.5 V, and at 1.65 V out90 dies after 1 ns. None of the four extracted mismatch samples settles: samples 1, 2 and 4 slip between 5 and 97 degrees, and sample 3 is still closing in on quadrature (36.7 degrees at 1 ns, 3.5 degrees at 12 ns).

The grid at the three grid points, worst deviation from the reference over the windows from 4 to 8 ns (f0, quadrature error in degrees, least swing), and Newton iterations per ns on the extracted VCO:

| Setting | Schematic, tt, 1.65 V | Schematic, fast_cold, 0.5 V | Extracted, tt, 1.65 V | Iterations per ns |
|---|---|---|---|---|
| gear, 0.05 ps, 1e-3 (the first bench) | -0.049%, +0.005, -0.01% | -0.313%, -0.526, +0.20% | -0.116%, -2.523, +0.19% | 58424 |
| gear, 0.025 ps, 1e-3 | -0.111%, +0.018, 0.00% | -0.681%, +3.665, +0.45% | -1.987%, -4.069, -2.41% | 92049 |
| trap, 0.2 ps, 1e-4 | -0.107%, 0.000, +0.06% | -0.077%, +0.072, +0.06% | -0.070%, -0.170, +0.09% | 16712 |
| gear, 0.1 ps, 1e-4 | -0.115%, 0.000, +0.05% | -0.076%, +0.022, +0.04% | -0.060%, +0.347, +0.02% | 30155 |
| trap, 0.1 ps, 1e-4 | -0.049%, +0.001, 0.00% | -0.016%, +0.019, +0.01% | -0.015%, +0.053, +0.01% | 30129 |
| trap, 0.1 ps, 1e-5 | -0.030%, 0.000, +0.01% | -0.015%, +0.008, +0.01% | -0.014%, +0.031, +0.02% | 31450 |
| gear, 0.05 ps, 1e-4 | -0.041%, 0.000, 0.00% | -0.015%, +0.010, +0.01% | -0.012%, +0.061, +0.01% | 59970 |
| trap, 0.05 ps, 1e-4 | -0.025%, 0.000, -0.02% | 0.000%, -0.001, 0.00% | 0.000%, -0.001, 0.00% | 59972 |

The study's report (`build/studies/convergence.md`) lists all 24 settings. Six results decide the setting.

- **Tolerance.** reltol = 1e-3 holds at no step at all three grid points. On the extracted VCO a finer step is worse at that tolerance (-2.0% in f0 at 0.025 ps against -0.12% at 0.05 ps), which is the scatter that the first time-step study could not explain. At 1e-4 and 1e-5 the figures approach the reference as the step shrinks.
- **Method.** Gear damps, and at 0.1 ps it reads f0 0.115% low at tt and the extracted VCO's error 0.35 degrees high. Trap holds at 0.1 ps at all three grid points. At 0.2 ps no setting holds at all three (trap at 1e-4 reads f0 0.107% low at tt).
- **Length.** The longest settling time of a counted point is 11 ns, so the bench runs 11 ns, against the first bench's 6 ns (4.5 ns for mc). The schematic at fast_cold and 0.5 V closes on quadrature with a time constant of about 2.4 ns (1.73 degrees at 6 ns, 0.13 degrees at 12 ns). Three other points lie 30 to 65 degrees off quadrature and still creep by about 0.1 degree per ns after 6 ns (mismatch sample 3, and the extracted VCO at slow_hot and fast_cold at 2.8 V).
- **No setting holds at every point.** The two cheapest settings that hold at every grid point (trap at 0.1 ps, reltol 1e-4 and 1e-5) ran for 11 ns at all 18 counted points. Both hold at the nine schematic corner points and on the extracted VCO at tt. At reltol 1e-4 they miss on the quadrature error of the extracted VCO at slow_hot (0.17 and 1.18 degrees at 1.65 and 2.8 V) and at fast_cold and 2.8 V (0.13 degree against the 12 ns end), on the error of mismatch samples 1, 2 and 3 (0.22, 0.11 and 1.33 degrees), and on f0 at sample 4 (-0.126%). At 1e-5 the misses are the same, except that sample 2 holds. The misses are the points whose pairs lock far from quadrature or in a mismatch sample. There the lock turns about 8.5 degrees per percent of pair detuning (Review notes on the first drawn VCO, section Quadrature coupling), so a numerical frequency error of 0.02% between the pairs moves the error by about 0.17 degree. The study carried two candidates, so the finer settings (0.05 ps, at twice the cost) did not run at every point. The row stays on the pending list (`todo:timestep_study`).
- **The benches' setting.** The benches run the cheapest candidate, trap at 0.1 ps, reltol 1e-4, for 11 ns. At the three grid points this costs 1.07 of the Newton iterations of the first bench at its 6 ns (0.58 at the same length), so the convergence buys accuracy and no time.
- **Drift beyond 12 ns.** At tt and 1.65 V f0 still falls after the reference's end: 81.773 GHz at 6 ns, 81.728 at 12 ns, 81.686 at 20 ns and 81.630 at 40 ns, with a time constant of about 20 ns, while the quadrature error stays under 0.002 degree and the swing settles by 30 ns. This is not the HBTs' thermal time constant (5.2 ns). In a one-off run with the tuning network's 2 pF decoupling capacitors (xcwell, xcg and xcw) at a tenth of their area (not repeated by any command of the project) f0 fell by 0.45% over 20 ns with a time constant of about 10 ns, so the tuning network's bias nodes take part. The cause is not established. Every f0 that the benches print therefore reads above the oscillator's steady state, by about 0.2% at tt if the 40 ns run's decay goes on (design review row 49).

With sw_nqs = 1 on every npn13G2 the reference at tt and 1.65 V moves f0 by -0.35% and the least swing by +3.4%, and leaves the quadrature error alone, so it changes no row.

## Start-up modes

Run: `python -m ondloopsizer.studies modes --netlist cells/vco.spice --out build/studies` on the schematic of commit 1d646a5, at the benches' method, tolerance and step (trap, 0.1 ps, reltol 1e-4) for 15 ns. Both pairs start in phase: bases 0 and 1 are kicked together and bases 2 and 3 half a period later, with one pair 1 ps ahead of the other. The settling time is the end of the first 20-period window from which the quadrature error stays under 3 degrees.

| Corner | vtune (V) | First pair | Sequence | Final error (deg) | Settled at (ns) |
|---|---|---|---|---|---|
| tt | 0.5 | A | +1 | 0.002 | 1.08 |
| tt | 0.5 | B | -1 | 0.002 | 1.09 |
| tt | 2.8 | A | +1 | 0.001 | 0.55 |
| tt | 2.8 | B | -1 | 0.001 | 0.55 |
| slow_hot | 0.5 | A | +1 | 0.004 | 1.95 |
| slow_hot | 0.5 | B | -1 | 0.004 | 1.96 |
| slow_hot | 2.8 | A | +1 | 0.000 | 0.61 |
| slow_hot | 2.8 | B | -1 | 0.000 | 0.61 |
| fast_cold | 0.5 | A | +1 | 0.223 | 8.49 |
| fast_cold | 0.5 | B | -1 | 0.223 | 8.48 |
| fast_cold | 2.8 | A | +1 | 0.003 | 0.83 |
| fast_cold | 2.8 | B | -1 | 0.002 | 0.83 |

Every start settles in quadrature, and the kick order sets the sequence, as the plan expects. fast_cold at the bottom of the band is the slowest case. It settles under 3 degrees at 8.5 ns and still reads 0.22 degree at 15 ns. At the first bench setting (gear, 0.05 ps, reltol 1e-3) the same start settled at 5.7 ns, so the unconverged tolerance hid most of the slow pull-in there. The other starts move by 0.31 ns or less.

## Coil model risk

The tank coil is sized by the current sheet, the model of record, and the sizer prints the Greenhouse sum of the same coil beside it: 47.7 pH against 34.8 pH for the coil alone (the leads add 12.3 pH by Grover in both cases, so the tank holds 60.0 pH against 47.1 pH). We do not resize the coil. Run: `python -m ondloopsizer.studies greenhouse --netlist cells/vco.spice --out build/studies` on the schematic of commit 1d646a5, at the benches' setting, which puts d = 14.8 um on the tank coil's line, where the current sheet gives the Greenhouse value, and keeps the leads:

| Corner | f at vtune 0.5 V (GHz) | f at vtune 2.8 V (GHz) | Rows that fail |
|---|---|---|---|
| tt | 85.75 | 96.98 | f_max, target_low |
| slow_hot | 82.04 | 92.90 | f_max, target_low |
| fast_cold | 88.08 | 99.54 | f_max, target_low |

If the Greenhouse value is right, the band sits about 12% high and misses both 79 GHz at the bottom and 90 GHz at the top at every corner. This is a stated model risk of the datasheet. No field solver is on the machine, so no third method decides between the two. It runs against the back-annotated shift, which moves the band down by 17%.

## Quarter layout

The quarter cell `vco_quarter` is drawn once, by `make quarter` (ondloopsizer/layout/quarter.py), around the kit's own devices. `make devices` runs the SG13_dev PCells in KLayout for every distinct kit device of `cells/vco.spice`, the bias and top-cell devices included, and writes them to `build/gds/devices.gds`, one cell each. Our gdstk code places them, draws the tank coil, the varactor's isolation and every wire. S is the origin of the cell. Apart from its part of the star hub, the quarter lies at x of -3 um or more and y of 5 um or more, so that the copies turned by 90, 180 and 270 degrees about S keep 2 um apart and touch only in the hub, where their TopMetal2 joins into one net.

| Part | Place and wiring |
|---|---|
| Tank coil | outer left edge at x = -3 um, IND marker from y = 13 um, feeds pointing down at S; the left feed (LB) runs to S, the right one (LA) to the base |
| Star lead | LB continues on TopMetal2 down to y = 0 and along the hub (4 um wide) to S |
| Base | LA ends on a 4 um square via stack (TopMetal2 to Metal1) beside the core's base rail |
| First row | core HBT, its emitter stack (Metal2 to Metal5), C2, cascode HBT and collector load, with a substrate tie row below them |
| Coupling capacitor | right of the coil, fed from the base stack by a TopMetal1 bus 3 to 4 um wide over the core |
| Varactor | its gate strap runs under the coupling capacitor's bottom plate, joined to it by a row of vias on every level |
| Tail and degeneration | right of the coupling capacitor; the degeneration's ground tie carries the gnd label |
| Well decoupling | 2 pF above the varactor, on a TopMetal1 stack along the whole well; its ground plate reaches the degeneration's tie by a Metal5 strap |

C2 has its top plate on the pair node (`xc2 x emit`), so that the emitter reaches the bottom plate on Metal5 and the TopMetal1 bus of the base can pass. The kit's cap_cmim model is symmetric, so the swap changes no simulation.

The varactor sits in a p-well isolated by nBuLay and an NWell ring with an N+ tie, the geometry of the kit's isolbox PCell drawn by our code but without the isolbox text, so that the kit's deck extracts no isolation diode. The ring, the p-well tie, the source and the drain all sit on the local well node. The PCell of the sg13_lv_nmos draws no gate contact, so the 39 gate fingers are joined by a poly bar with contacts and a Metal1 and Metal2 strap outside the channel.

Every port is labelled on its metal in the cell: s, base (TopMetal2), x (TopMetal1), vcb, tb (Metal2), and gate_bias, well, p160, out and gnd (Metal1).

### Tank leads

The coil's leads outside its marker are part of the tank, so the sizer takes their length from the drawing rule of the quarter (`quarter.leads`) and sizes the coil for the design's 60 pH with the leads in. The coil's d and the lead to S depend on each other, so `flow.size_coil` iterates both until d settles on the 10 nm step. Output of `make vco` on commit 7c39eef (unchanged since):

| Figure | Value |
|---|---|
| Lead to S, with this quarter's part of the hub | 18.785 um |
| Lead to the base stack | 5.5 um |
| Both, by Grover's formula for a 4 um by 3 um TopMetal2 bar | 24.285 um, 12.3 pH |
| Coil by the current sheet | d 19.57 um, 47.7 pH, Q 33.6 at 80 GHz |
| Tank in all | 60.0 pH |

Before the leads were counted the coil was 23.87 um across the inside; drawn in this quarter it would have had 26.4 um of leads (13.8 pH), and the tank would have held 73.8 pH, which puts the band about 10% low. The `inductor2` model takes the length as `lead=`, and both the schematic and our extraction write it. The model adds the bar's inductance and, in the schematic only (shunts = 1), its skin resistance of 0.196 ohm at 80 GHz, because an extracted netlist carries the leads' resistance and capacitance as wiring. The layout rule script checks the quarter's coil as it checks the tank coil (`make quarter-rules`), and a test measures the drawn TopMetal2 outside the marker against the sized leads.

The kit's deck reads the coil from its TopMetal2 inside the marker, with two traps that the drawing avoids. A device whose layers reach into the marker's lead section is cut out of the coil, and the deck then reported w = 3.9 um and d = 24.07 um. A feed gap moved from the middle of a side to the corner, which would have shortened the lead to S, makes the deck report d = 0. The coil therefore keeps its gap in the middle and every device stays clear of the marker.

### Checks

`signoff run signoff/vco.toml` passes drc (the kit's full KLayout deck), lvs (the kit's KLayout deck, because the cell holds a coil: 12 devices and 10 ports match) and pex for `vco_quarter`, with our extraction as its `extracted` netlist. Run: `signoff run signoff/vco.toml -v` on commit f4238c2, which ended SIGNOFF OPEN. The cell's area is 5896.8 um2.

## VCO layout

The cell `vco` is drawn by `make block` (ondloopsizer/layout/vco.py). The four quarters are placed at S by turns of 0, 90, 180 and 270 degrees, each drawn from the subcircuit that its instance names in the schematic. Everything that belongs to one quarter (its stubs to the rings, its pair-node and 160 GHz arms and its output) is drawn once in the quarter's frame and turned with it, so the differential and quadrature paths see the same geometry up to the block's edge.

| Part | Place and wiring |
|---|---|
| Star centre | the quarters' TopMetal2 hubs join at S; the S capacitor lies under them, its top plate tied to the hub by a TopVia2 array |
| Bands | each quarter's lowest 3.4 um, with the 2 um gap to the next quarter, carry its pair-node arm (Metal4), its 160 GHz arm (Metal2) and the S capacitor's ground return (Metal5) from S to the rings |
| Crossings at S | pair A joins through S on Metal4 (XA) and Metal2 (P160A), pair B on Metal3 (XB) and Metal1 (P160B) |
| Corners | the pair-node feeds sit in the free corners of quarters 0 and 1 beside S, the S feed in that of quarter 2 on the star lead |
| Rings | six square rings about the core: vcb (Metal2), tb (Metal3), gate_bias (Metal4), well (Metal5), gnd and vcc (TopMetal1, 6 um) |
| Outputs | out0 to out270 leave each quarter's load on Metal3 and cross the rings on TopMetal2 to the block's four sides |
| 160 GHz feeds | the two feed coils lie beyond the rings on the sides of quarters 0 and 1, a 90 degree turn of each other, fed from the 160 GHz arms on TopMetal2, with vcc from the outer ring |
| Bias and tuning | `vco_bias` and `vco_tuning` (ondloopsizer/layout/bias.py, drawn row by row around the kit's PCells) lie on the left, turned so that their Metal3 ports face the rings |

Every port is labelled on its metal at the block's edge: the outputs and out160p/out160n on TopMetal2, vcc on TopMetal1, gnd on Metal5 and vtune on Metal3.

Three parts break the four-fold symmetry, each at a node that carries no fundamental:

- The crossings at S put XA on Metal4 and XB on Metal3 over 12.6 um. XA and XB are the common nodes of C2 in each pair.
- The pair-node feeds and the S feed sit in three of the four corners.
- Only quarters 0 and 1 have a feed coil beside them, and the S reference leaves by the band of quarter 2.

### Checks

`signoff run signoff/vco.toml` passes drc (the kit's full deck) and lvs (the kit's KLayout deck, for the coils) for `vco`. The layout rule script (`make block-rules`) checks all six coils against their models and checks that the four tank coils lie at 0, 90, 180 and 270 degrees about S, comparing the marker, the TopMetal2 inside it, and the IND pins with their LA and LB texts. A copy that is mirrored, or shifted by one grid step, fails.

The kit's deck joins TopMetal1 that touches an IND marker's edge to the coil's core: a vcc strap drawn along the marker of a feed coil shorted its two feeds in LVS. The strap now keeps 1 um off the marker.

## Extraction of the quarter

Our extraction (`make quarter-extract`, ondloopsizer/extract.py) reads the kit's LVS database and writes every device that the deck finds, with its schematic's name and parameters, the wire resistance of every net (KLayout's resistance extractor with the ITF sheet and via resistances) and the capacitance of every net to the substrate, with same-layer coupling between neighbouring wires. Device terminals are the ports of each net's resistor network, and inner nodes are removed, so the quarter comes out with 35 nodes: far fewer than 80 GHz would allow, since the cell is under 100 um across and a tenth of a wavelength in oxide is about 190 um.

Output of `make quarter-extract quarter-wiring` on commit 7c39eef, whose drawing and extraction are unchanged since but for the coupling capacitor's side (commit 1d646a5 moves no net by more than 0.003 fF) (`build/extract/vco_quarter.json` and `build/vco/quarter_wiring.toml`). The own wiring is each net's capacitance to the substrate. The budget adds the coupling to other nets, counted on both sides, and the coil ring's capacitance, half at each end:

| Net | Own wiring (fF) | Budget (fF) | Resistance of note |
|---|---|---|---|
| base | 9.87 | 15.70 | 0.41 ohm to the coupling capacitor, 1.2 ohm to the core's base rail |
| gate | 19.26 | 19.86 | 1.4 ohm from the coupling capacitor to the varactor |
| emit | 7.84 | 9.02 | 1.6 ohm to C2, 6.4 ohm to the tail's collector |
| s | 1.85 | 6.66 | 0.03 ohm |
| coll | 5.19 | 6.05 | 4.5 ohm to the cascode's emitter |
| tail_e | 8.36 | 8.87 | 6.4 ohm to the degeneration |
| local_well | 42.09 | 43.97 | 0.09 ohm to its decoupling |
| out, p160, vcb, tb, x | 14.6 in all | 15.6 in all | 0.6 to 3.6 ohm |

In all our extraction carries 122.95 fF of wiring against 97.4 fF in Magic's extraction of the same drawing (`build/signoff/vco/cells/vco_quarter/flat.spice` of `signoff run signoff/vco.toml -v` on commit f4238c2, whose drawing is unchanged since). Ours takes the area and fringe of every layer to the substrate, takes out the area that lies over lower metal (over another net it becomes a coupling capacitor with the plate value between the two layers), and keeps the fringe of every layer. The gate's 19.3 fF is mostly fringe: about 7 fF of the poly bar that joins the 39 fingers, and about 10 fF of the small pads of its Metal1 to Metal5 stack. Fringe between stacked edges of one net is counted in full, so the figure is high by an amount that we have not measured.

The first drawing fed the coupling capacitor from the base through 2 by 2 via arrays on Metal4 and Metal2 (22 ohm), the varactor's source and drain reached the well decoupling through the 0.28 um ring metal (6.7 ohm), and the decoupling's ground plate met ground only through the substrate. The extracted quarter then did not oscillate at all. The drawing above brings the base to the coupling capacitor in 0.41 ohm, the gate to the varactor in 1.4 ohm and the well to its decoupling in 0.09 ohm.

## Back-annotation

Run: `python -m ondloopsizer.backannotate --schematic cells/vco.spice --quarter build/extract/vco_quarter.spice --corner tt --out build/backannotate --jobs 3` (the command of `make backannotate` with three jobs) on the drawing and extraction of commit 1d646a5, at the benches' setting (`build/backannotate/backannotate.md`). The osc bench at tt, with the extracted quarter in all four places, and with it in one place at a time while the other three stay schematic:

| Netlist | vtune (V) | f0 (GHz) | f0 shift | Least swing (mV) | Swing shift (mV) | Quadrature error (deg) | Sequence |
|---|---|---|---|---|---|---|---|
| schematic | 0.5 | 77.12 | | 166.0 | | 0.001 | +1 |
| all four extracted | 0.5 | 66.68 | -10.44 GHz, -13.5% | 138.3 | -27.6 | 5.77 | +1 |
| schematic | 1.65 | 81.72 | | 165.0 | | 0.000 | +1 |
| all four extracted | 1.65 | 69.44 | -12.28 GHz, -15.0% | 149.6 | -15.4 | 0.000 | +1 |
| schematic | 2.8 | 85.70 | | 167.0 | | 0.000 | +1 |
| all four extracted | 2.8 | 71.92 | -13.78 GHz, -16.1% | 156.4 | -10.6 | 0.001 | +1 |
| one extracted, in any of the four places | 0.5, 1.65, 2.8 | no common frequency | | | | | |

With every quarter extracted, f0 falls by 13.5 to 16.1%, far out of the band that the plan needs. At the bottom of the tuning range the pairs now settle within the 11 ns run, but 5.8 degrees off quadrature. With one quarter extracted and three schematic ones, the pair that holds the extracted quarter runs about 15% below the other and the two pairs never lock (35 to 45 rising crossings of out0 in 40 periods of the other pair). Swing drops by 11 to 28 mV, to 138 to 156 mV at tt against the 100 mV row.

At the first bench setting (gear, 0.05 ps, reltol 1e-3, 6 ns) the same runs on the extraction of commit 7c39eef gave -16.4% and -16.7% at 2.8 and 1.65 V and did not settle at 0.5 V. The quarter's drawing and extraction are unchanged since then but for the coupling capacitor's side, so the differences of 1.7 and 0.3 points at 1.65 and 2.8 V come from the setting. They are of the size that reltol 1e-3 gave on the extracted VCO in the convergence study (-2.0% at 0.025 ps), although that study did not run these netlists at the first setting.

The fall comes from the wiring capacitance, not its resistance. In one-off runs of the extracted deck at tt and 1.65 V, on the extraction of commit f4238c2 before it took out the shielded area (67.77 GHz there; scratch copies of the netlist, not repeated by any command of the project), f0 returns to 81.9 GHz with every wiring capacitor removed and moves only to 68.4 GHz with every wiring resistor shorted. Removing the capacitors of one group at a time gives 73.9 GHz for the base, 73.0 GHz for the gate and local well, 70.4 GHz for the coil ring alone and 69.2 GHz for the emitter. The coil ring's share is physics that the `inductor2` model leaves out: its shunts hold only the plate term under the trace (0.3 fF at each end), while the ring with its fringe holds 4.5 fF at each end. The rest is the quarter's own wiring.

### Re-centring

We tried to re-centre the sizing by giving the sizer the drawn quarter's wiring. With a `[layout] wiring` entry in the design file the sizer adds the budget above to the quarter in every one of its own benches (`make quarter-wiring` writes it; the schematic itself stays free of these capacitors), so that it sizes the varactor and the coupling capacitor for the extracted band. Three attempts, each `ondloopsizer size` on a copy of `designs/vco.toml` with `wiring = "build/vco/quarter_wiring.toml"`, made with the sizer's first transients (3 ns of gear at 0.1 ps and reltol 1e-3) and not repeated:

| Attempt | Tank | Sizer's answer |
|---|---|---|
| 1 | 60 pH (as now) | no varactor up to 400 um gives a varactor branch of 4.3 to 29.5 fF |
| 2 | 45 pH | no varactor up to 400 um gives a branch of 23.2 to 51.9 fF |
| 3 | 35 pH (d 11.12 um with 9.5 pH of leads) | no oscillation at fast_cold and vtune 0.5 V |

At 60 pH the wiring takes most of the capacitance that the top of the band allows, and the branch would have to swing by a factor of 6.9. A smaller tank leaves room for the wiring, but the branch must still swing by 2.24 at 45 pH, and the varactor in its 0.2 to 0.6 V window swings by 2.08 at most before the coupling capacitor in series takes its share. At 35 pH the tank's parallel resistance is too low for the core at fast_cold. The sizing therefore stays as it is, and the row stays open (`todo:recentring`). Closing it needs less wiring at the base and the gate (a smaller base stack and bus, a shorter gate strap with fewer levels), a varactor with a larger swing in its window, or shorter leads for a smaller tank, each a change of the plan with a design review. On the extracted VCO the fall is 15% at tt and 1.65 V (section Figures after extraction).

## Extraction of the VCO

`make block-extract` runs our extraction on the whole VCO, with the same models of area, fringe and coupling capacitance as for the quarter. Two things differ from the quarter.

- **Resistance.** Only the nets that lie wholly inside the square of the four quarters (`build/vco/core_box`, written by the drawing) get KLayout's meshed resistance. The rings, the bias lines, the outputs and the 160 GHz nodes leave that square and are cut into squares instead, which counts a short wide piece as 0 ohm. On a ring with a plate on it and on a bias line of `vco_bias` the mesh had not finished after 20 minutes. Where the mesh stops with KLayout's internal error (the S net, whose TopVia2 array lies under the TopMetal2 star), every via array is taken as one cut of the same area, then the angle bound is loosened, and squares are the last resort. The extraction's summary (`build/extract/vco.json`) lists the nets of each kind.
- **Names.** The kit's deck orders a coil's and a resistor's terminals by place, so in the quarters turned by 90 and 270 degrees its comparison pairs no device. A device there that is a paired device of quarter 0 turned about S takes the name of the same device of its own quarter, and the HBTs and capacitors pass their nets' names on (base1, q1.emit). Unpaired devices whose class and size no other unpaired device shares are paired by size (the bias generator's diode-connected HBT), and every coil takes the order of the schematic coil between the same two nets. The kit's deck also takes every metal label of the flattened layout as a pin, so it is given a copy that keeps the top cell's labels only.

Output of `make block-extract` on the drawing of commit 1d646a5: 76 devices, 243 resistors, 155 nodes and 1454 fF of wiring. The pair nodes are the nets of note:

| Net | Resistance | Note |
|---|---|---|
| XA (C2 to C2 through S) | 10.1 ohm | Metal4 arms 1 um wide, 82 um long; the loop's inductance (about 50 pH) is not extracted |
| XB (C2 to C2 through S) | 14.7 ohm | as XA, with the crossing at S on Metal3 |
| S (a coil to the S capacitor) | 0.55 ohm | the TopMetal2 star |
| P160A, P160B (load to load of a pair) | 14.7 and 21.5 ohm | Metal2 arms through S, pair B's crossing on Metal1, cut into squares |

The extraction counts the feed coils' TopMetal2 outside their markers as lead (68 um each), as it does for the tank coils, so the 160 GHz resonance sits lower than in the schematic.

## Current density

`make density` checks that every HBT that the sizer banded runs inside its band at the operating point (ondloopsizer/density.py). It runs one operating point of the VCO at tt and vtune 1.65 V, with the osc bench's supplies and loads, and divides each npn13G2's collector current by its emitters. The banded HBTs are the core, cascode and tail of each quarter, 12 in all. The schematic decides which they are, so an extracted VCO with schematic names is checked the same way. The three HBTs of the bias generator are listed but not judged. The check exits 1 when a banded HBT lies outside the band and 2 when it cannot run.

Run: `python -m ondloopsizer.density` on the schematic `cells/vco.spice` (a one-off run while the check was written). Every quarter gives the same figures against the band of 1.38 to 3.0 mA per emitter:

| HBT | Nx | Ic (mA) | Per emitter (mA) |
|---|---|---|---|
| Core | 4 | 5.991 | 1.498 |
| Cascode | 4 | 5.980 | 1.495 |
| Tail | 4 | 6.002 | 1.501 |

The least margin is 0.115 mA (8.3%) to the low edge at the cascode. The upper edge is the model's 3.0 mA limit, not an fT edge, so a cascode with half its Nx carries 2.99 mA per emitter and still passes (section Faults).

## Figures after extraction

Run: `signoff run signoff/vco.toml` in `.ci/run` on a clean clone of commit 1d646a5 (section CI cost), the osc, tune and mc benches on our extraction of the drawn VCO at the benches' setting. signoff voids a bench run when one of its transients does not settle, so no row got a value. The figures below are those that the post printed for each transient that settled (its log keeps them, and the failing transients are named there).

| vtune (V) | Corner | f0 (GHz) | Quadrature error (deg) | Least swing (mV) | Balance (dB) | Core current (mA) | Peak Vce (V) | Thin oxide (V) | Pout (dBm) |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | tt | pairs not locked (they slip) | | | | | | | |
| 0.5 | slow_hot | pairs not locked (they slip) | | | | | | | |
| 0.5 | fast_cold | no oscillation | | | | | | | |
| 1.65 | tt | 69.45 | 11.52 | 135 | 0.33 | 24.8 | 1.412 | 0.60 | -7.37 |
| 1.65 | slow_hot | 67.11 | 15.67 | 112 | 0.23 | 24.0 | 1.313 | 0.51 | -8.99 |
| 1.65 | fast_cold | no oscillation (2.6 mV) | | | | | | | |
| 2.8 | tt | 72.20 | 16.04 | 143 | 0.44 | 24.8 | 1.428 | 0.46 | -6.86 |
| 2.8 | slow_hot | 69.39 | 34.48 | 121 | 0.39 | 23.9 | 1.335 | 0.35 | -8.32 |
| 2.8 | fast_cold | 74.42 | 64.77 | 113 | 2.03 | 23.8 | 1.519 | 0.51 | -8.92 |

At the first bench setting (signoff run of commit 2369828, one-off readings of its raw files) the same transients read f0 within 0.06% of these, except 74.14 against 74.42 GHz (+0.38%) at fast_cold and 2.8 V. The quadrature error moved by far more than the study's 0.1 degree: 9.0 to 11.52 degrees at tt and 1.65 V, 14.7 to 16.04 at 2.8 V, 12.5 to 15.67 and 32.9 to 34.48 at slow_hot, and 23.3 to 64.77 degrees at fast_cold and 2.8 V, where the least swing also fell from 131 to 113 mV and the balance rose from 0.48 to 2.03 dB. The tune bench voids at every corner on its 0.5 V run, as the osc bench does.

The mc bench (40 samples at tt and 1.65 V, 11 ns) measured 14 samples, from 0.84 to 42.14 degrees with a median of 23.7 degrees, and 2 of them within the row's 5 degrees. The other 26 do not settle: their period or an amplitude still moves between the halves of the window, or the error moves by 4.6 to 7.6 degrees. At the first setting and 4.5 ns the same bench measured 17 samples (0.8 to 39.5 degrees, 2 within).

Against the schematic (section Figures on the schematic), with each row's limit:

| Row | Limit | Schematic | Extracted, where measured |
|---|---|---|---|
| f_min | 70 GHz min | 74.17 GHz at slow_hot | 67.11 GHz at slow_hot, 1.65 V; no corner locks at 0.5 V |
| f_max | 90 GHz max | 88.10 GHz at fast_cold | 74.42 GHz at fast_cold, 2.8 V |
| target_high | 81 GHz min | 82.86 GHz at slow_hot | 69.39 GHz at slow_hot, 2.8 V |
| tuning_range | 5% min | 10.5% at tt | 3.9% between 1.65 and 2.8 V at tt |
| quadrature | 3 deg max | 0.22 deg | 11.5 to 64.8 deg |
| quadrature_mc | 5 deg max | 2.3 to 38.2 deg (36 of 40) | 0.84 to 42.1 deg (14 of 40, 2 within 5) |
| core_current | 70 mA max | 27.7 mA | 24.8 mA |
| breakdown | 1.6 V max | 1.541 V | 1.519 V |
| thin_oxide | 1.32 V max | 0.932 V | 0.60 V |
| swing | 100 mV min | 153.3 mV | 112 mV |
| amplitude_balance | 1 dB max | 0.000 dB | 2.03 dB |

Three causes, each in the design review's table:

- **Wiring capacitance** (row 36). f0 falls by 15% at tt and 1.65 V (69.45 against 81.71 GHz), as the back-annotation of the quarter foretold.
- **Bias current** (row 44). The banded HBTs run 10% below the schematic (1.34 against 1.50 mA per emitter at tt). The tail's emitter net falls back to squares, which counts the degeneration's 20 um head as a line, and how much of the 10% that is has not been measured. With less current the core has less start-up margin, and at fast_cold it does not start at 0.5 V.
- **Asymmetry** (rows 39 and 42). XA and XB differ (10.1 against 14.7 ohm between the C2 plates), and the pair-node feeds, the S feed and the feed coils sit on some sides only. The pairs lock 11.5 to 65 degrees off quadrature. Which asymmetry dominates has not been measured.

## Faults

The faults of the specification that concern the VCO are `[[fault]]` entries of `signoff/vco.toml`, each a patch in `tests/faults/` that signoff applies to a copy of the project before it remakes the drawing (`make redraw`) or the drawing and its extraction (`make relayout`). Run: `signoff run signoff/vco.toml` in the `.ci/run` of a clean clone of commit 1d646a5 under `taskset -c 2-7` (section CI cost), at the benches' present setting. The outcomes are the same as in the first full run of the whole VCO (commit 2369828) and in the `.ci/run` of commit 39a49f9.

| Fault | Entry | Outcome |
|---|---|---|
| A TopMetal2 strap across quarter 0's coil feeds, outside the marker | lvs | caught: the layout has one net where the schematic has s and base0 |
| A TopMetal2 strap across the same feeds, inside the marker | the layout rule script (`make check-rules`) | caught: the coil fails against its model and its congruence |
| Quarter 1's cascode at half its Nx, drawn from the schematic | spec:swing | not caught: the row fails on the extracted VCO without the fault |
| | spec:amplitude_balance | not caught: the row fails without the fault |
| | the density check (`make check-density`) | not caught: the check fails without the fault, and the halved cascode carries 2.99 mA per emitter, inside the band |

## CI cost

The converged setting makes each extracted transient of the osc bench cost about as much as the first bench's did (1.07 of its Newton iterations at the three grid points of the convergence study), because it runs 11 ns at 0.1 ps where the first ran 6 ns at 0.05 ps. The mc bench now runs the osc bench's length, 11 ns against 4.5 ns, so each of its 40 transients costs about 1.26 times as much as before (Newton iterations on the extracted VCO at tt). The sizer's 27 transients (three band steps of three corners at three tuning voltages) run the same setting, against 3 ns of gear at 0.1 ps and reltol 1e-3 before, which makes each about 4.3 times dearer on the schematic.

Two clean clones of commit 1d646a5 ran `.ci/run` at once, each with an empty HOME and ../shared beside it. One ran under `taskset -c 0,1` (two cores) for the budget. The other ran under `taskset -c 2-7` (six cores), and the schematic osc and tune benches, the mode and Greenhouse studies and the back-annotation of this note shared those six cores with it. Both runs ended with exit 0 and SIGNOFF OPEN, every failing item on the pending list, and printed their step minutes. The minutes of signoff's groups are those of its own report:

| Step | Plan | Two cores | Six cores, shared |
|---|---|---|---|
| Install (apt, tools, python) | 5 with the build | 0.8 | 0.8 |
| Build (`make vco`: the sizer, both extractions, the device library, the three cells and their rules) | | 29.9 | 22.8 |
| pytest (876 passed, 9 expected failures) | 3 | 2.6 | 2.5 |
| signoff: drc, lvs and the extraction check of three cells | 8 | 6.8 (beside spec) | under 1 (beside spec) |
| signoff: osc, tune and mc (15 transients and 40 mismatch samples of 11 ns on the extracted VCO) | 20 | 70.1 | 33.8 |
| signoff: pnoise | 4 | not built | not built |
| signoff: faults (three builds with extraction, 18 extracted transients, the rule script and lvs) | 8 | 28.4 | 25.7 |
| Charge pump, loop and its fault | 4 | not built | not built |
| Total | 52 | 131.8 | 85.5 |

The build has doubled against the first drawn VCO's 15 minutes on two cores, because the sizer's 27 transients now run the benches' setting, and the spec group and the faults stay as dear as before because the converged transient costs about what the first one did. The plan's 60 minutes on two cores does not hold, by a factor of 2.2. Cutting periods is not open, because the convergence study sets the length. What is left is a smaller extracted netlist (fewer resistor segments and capacitance lumped per net, which the plan allows) and fewer fault builds. Both change the plan and need a design review, so the budget stays on the pending list (`todo:ci_budget`).
