# Coil model

The tank coils of the VCO are planar coils on TopMetal2 that we draw ourselves. The kit's KLayout LVS deck recognises each one as an `inductor2` and reports four sizes, which are also the parameters of our model.

| Parameter | Meaning | Python | SPICE |
|---|---|---|---|
| w | trace width | um | m |
| s | spacing between turns, and the gap between the two feeds | um | m |
| d | inner diameter of the innermost turn, flat to flat | um | m |
| nr_r | number of turns (`turns` in `Coil`) | whole number | whole number |

The LVS deck measures the outer extent of the coil and takes d as the outer extent minus 2 nr_r w minus 2 (nr_r - 1) s, so d is the inner diameter. This is also what the kit's own inductor PCell calls d, the distance across the flats of its innermost octagon. We do not use the PCell. The model knows two shapes, square and octagon, and `Coil(shape, w, s, d, turns)` in `ondloopsizer/spiral.py` carries the derived outer size, trace length and metal area.

## Inductance

The series inductance is the current-sheet expression of Mohan, Hershenson, Boyd and Lee ("Simple accurate expressions for planar spiral inductances", 1999), with d_avg the mean of the inner and outer diameters and rho their difference over their sum.

| Shape | c1 | c2 | c3 | c4 |
|---|---|---|---|---|
| square | 1.27 | 2.07 | 0.18 | 0.13 |
| octagon | 1.07 | 2.29 | 0 | 0.19 |

As a second method, `greenhouse_inductance` sums the self inductance of every straight centreline segment (Grover's bar expression with width and thickness) and the signed mutual inductance of every pair. Parallel pairs use the filament expression at the geometric mean distance of the two traces. Each turn is a closed ring broken by the feed gap, whose centrelines lie s + w apart, and the crossings of a multi-turn coil are left out. For the octagon the pairs at 45 and 135 degrees do not cancel, so we include them through Neumann's integral between the centrelines.

The two methods answer different questions. The current sheet stands for closed rings of zero thickness, and on that geometry the summation agrees with it within 3%. Our coils have a feed gap, and TopMetal2 is 3 um thick, which is more than the width of a small mm-wave coil. A thick trace has a lower inductance than a thin one, so the summation of the real coil falls well below the current sheet, most of all on small one-turn coils. The tests keep the cases beyond 10% as expected failures.

Output of `python -m ondloopsizer.spiral --methods`, the summation relative to the current sheet:

| Shape | w (um) | s (um) | d (um) | Turns | Current sheet (pH) | Greenhouse, closed thin rings | Greenhouse, coil |
|---|---|---|---|---|---|---|---|
| square | 2.5 | 2 | 15 | 1 | 37.7 | +0.9% | -33.2% |
| octagon | 2.5 | 2 | 15 | 1 | 32.7 | +2.6% | -28.0% |
| square | 4 | 2 | 23.87 | 1 | 60.0 | +0.9% | -25.3% |
| octagon | 4 | 2 | 23.87 | 1 | 52.0 | +2.6% | -21.5% |
| square | 5 | 2 | 45 | 2 | 423.8 | -0.4% | -15.0% |
| octagon | 5 | 2 | 45 | 2 | 367.1 | -0.3% | -14.4% |
| square | 5 | 5 | 60 | 3 | 1230.4 | +0.9% | -11.6% |
| octagon | 5 | 5 | 60 | 3 | 1064.0 | +0.9% | -11.5% |
| square | 10 | 2 | 80 | 3 | 1639.6 | -0.7% | -9.5% |
| octagon | 10 | 2 | 80 | 3 | 1417.7 | -0.4% | -9.3% |
| square | 10 | 2 | 80 | 5 | 4660.7 | -0.7% | -7.7% |
| octagon | 10 | 2 | 80 | 5 | 4010.1 | +0.0% | -7.1% |

## Resistance

The series resistance is that of a rectangular trace whose current flows in a skin around the whole cross-section. With delta the skin depth, the conducting area is w t - (w - 2 delta_w)(t - 2 delta_t), where delta_w = delta (1 - exp(-w / 2 delta)) and delta_t likewise with the thickness t. This tends to w t at DC and to 2 delta (w + t) at high frequency. The resistivity is RPSQ times thickness of TopMetal2 in the kit's ITF file. The length is the centreline length of all turns less the feed gap. Current crowding towards the inner edge is not modelled, so R is low and Q high by an amount that we have not measured.

## 2-pi network

Two pi sections are placed in series. Each carries half the series inductance and half the resistance, and puts half of its metal area at each of its ends, so the end nodes see a quarter of the coil area and the middle node a half. Every node has an oxide capacitance to the substrate surface in series with the substrate, which is Csub parallel Rsub to the substrate terminal.

- The oxide capacitance per area is the parallel plate through the ITF stack under TopMetal2.
- Csub is eps_si A / t_sub and Rsub is rho_sub t_sub / A (Yue and Wong), with A the metal area of the node.
- rho_sub is 50 ohm cm (RSBLK, SG13G2 Process Specification, section 2.13), eps_si is 11.9 and t_sub is the 750 um of silicon in the passive-modelling cross-section of section 1.1 of the same document.

The stack line of `python -m ondloopsizer.spiral` gives TopMetal2 at 11.63 to 14.63 um above the substrate, a series permittivity of 4.177 below it and 3.180 aF/um2. Because the model puts the substrate terminal 750 um below the surface, Csub is small against Cox (0.023 fF against 0.521 fF for the reference coil below, from the same command), and the shunts load the coil far less than the oxide capacitance alone would. An extracted netlist instead carries the coil's capacitance as wiring capacitors straight to the substrate node, with the model's own shunts switched off.

The functions `admittance`, `figures` and `size_for_inductance` work on the two-port with the substrate grounded. Leff is Im(1/Y11)/omega, R is Re(1/Y11) and Q is their ratio, with m grounded. The differential figures are taken between p and m.

## SPICE subcircuit

`models/inductor2.spice` holds `.subckt inductor2 p m sub w s d nr_r shunts fskin octagon`, with the pins in the order LA, LB and substrate of the kit's symbol. It computes the same current-sheet inductance, the same skin-effect resistance and the same 2-pi network with `.param` expressions. The parameter `octagon` defaults to 0 (square, the shape we draw) and selects the octagon coefficients when set to 1.

- R is evaluated once, at fskin (80 GHz by default), and stays fixed over an AC sweep or a transient. fskin must be positive.
- `shunts=0` leaves the oxide and substrate elements out of the netlist rather than setting them to zero.
- The TopMetal2 and substrate constants are written into the file, and a test compares them with the ITF file.

`tests/test_spiral.py` runs the subcircuit in ngspice at 80 GHz for three coils with shunts=1 and shunts=0 and requires Leff and R within 1% of the Python model. It also compares the impedance with m left open, which the shunts alone set.

## Reference coil

Section III.B of "Dual-band 80/160 GHz SiGe HBT imaging transceiver with an 80 GHz quadrature Colpitts oscillator and a 140 GHz amplifier" describes the windings of the mixer's transformers as one square turn with a diameter of 20 um and a metal width of 2.5 um. We read 20 um as the outer size of the turn, so d = 15 um. The paper does not give s, and we use the TopMetal2 minimum of 2 um for the feed gap. The coil sits in our stack on TopMetal2, not in the copper and aluminium back end of the paper.

Output of `python -m ondloopsizer.spiral` (outer 20.00 um, trace 65.5 um, metal 163.8 um2):

| f (GHz) | Leff (pH) | R (ohm) | Q | Leff diff (pH) | R diff (ohm) | Q diff | Leff, no shunts (pH) | Q, no shunts |
|---|---|---|---|---|---|---|---|---|
| 80 | 37.73 | 0.699 | 27.1 | 37.73 | 0.699 | 27.1 | 37.73 | 27.1 |
| 160 | 37.74 | 0.941 | 40.3 | 37.73 | 0.940 | 40.3 | 37.73 | 40.3 |

| Method | L (pH) |
|---|---|
| Current sheet | 37.73 |
| Greenhouse, TopMetal2 thickness | 25.19 |
| Greenhouse, zero thickness | 34.52 |
| Difference, Greenhouse with thickness over current sheet | -33.2% |

Without the thickness the summation is 8.5% below the current sheet, mostly because of the feed gap, and the 3 um thickness takes the rest. Had we read 20 um as the inner diameter, the same command gives 52.90 pH by the current sheet and 36.79 pH by the summation. The text of section III.B states no inductance (the values of its 2-pi model appear only in its Fig. 4), so we have no figure of the paper to compare with.

The kit's inductor2 PCell lists 33.303 pH for its default octagon (w 2 um, s 2.1 um, d 14.76 um, one turn). The same command gives 33.32 pH by our current sheet and 23.01 pH by the summation, so the kit's estimate matches our current sheet.

## Tank coil

The plan asks for about 60 pH at 80 GHz. We take one square turn with w = 4 um, twice the TopMetal2 minimum width (TM2.a in the SG13G2 Layout Rules, section 5.25, and WMIN in the ITF file), and s = 2 um. A wider trace raises Q but adds metal area and outer size, and Q = 35 is well above the loaded tank Q of 10 that the phase-noise budget assumes. `size_for_inductance(60, 4, 2, 1, "square", 80e9)` gives d = 23.87 um after rounding to 10 nm, so the coil is 31.87 um across. The drawn coil is smaller: the quarter cell's TopMetal2 leads add 12.3 pH, so the flow sizes the coil for 60 pH with them (d = 19.57 um, 47.7 pH by the current sheet; VCO note, section Tank leads).

Output of `python -m ondloopsizer.spiral` (trace 105.5 um, metal 421.9 um2, Cox 1.342 fF over the whole coil):

| f (GHz) | Leff (pH) | R (ohm) | Q | Leff diff (pH) | R diff (ohm) | Q diff | Leff, no shunts (pH) | Q, no shunts |
|---|---|---|---|---|---|---|---|---|
| 80 | 60.01 | 0.853 | 35.3 | 59.99 | 0.853 | 35.4 | 59.99 | 35.4 |
| 160 | 60.06 | 1.169 | 51.6 | 60.01 | 1.166 | 51.7 | 59.99 | 51.8 |

| Method | L (pH) |
|---|---|
| Current sheet | 59.99 |
| Greenhouse, TopMetal2 thickness | 44.81 |
| Greenhouse, zero thickness | 55.63 |
| Difference, Greenhouse with thickness over current sheet | -25.3% |

The same command finds that the summation with thickness reaches 60 pH at d = 29.97 um. If the summation is closer to the silicon, a coil sized by the current sheet is about 25% short of inductance and the tank resonates about 16% high (the square root of 0.747). An EM run or a measured coil is needed to settle this before the layout is fixed.

Output of `python -m ondloopsizer.spiral --sweep`, the 60 pH coil against its width:

| w (um) | d (um) | outer (um) | R at 80 GHz (ohm) | Q at 80 GHz | Greenhouse (pH) |
|---|---|---|---|---|---|
| 2 | 21.45 | 25.45 | 1.083 | 27.8 | 40.95 |
| 3 | 22.88 | 28.88 | 0.948 | 31.8 | 43.35 |
| 4 | 23.87 | 31.87 | 0.853 | 35.3 | 44.81 |
| 5 | 24.59 | 34.59 | 0.779 | 38.7 | 45.79 |
| 6 | 25.14 | 37.14 | 0.718 | 42.0 | 46.50 |
| 8 | 25.85 | 41.85 | 0.624 | 48.3 | 47.40 |

## Drawn tank coil

`python -m ondloopsizer.flow coil` sizes the coil from `designs/vco.toml` with the quarter's leads, draws it with `ondloopsizer/layout/coil.py` and writes `cells/tank_coil.spice`. The cell `tank_coil` holds the ring on TopMetal2 with its feed gap at the bottom, two feeds that run 2 um down to the edge of the IND marker and 4 um on to the port labels `la` and `lb`, and a p+ substrate tap labelled `sub`. The IND marker follows the outline of the ring and the two feeds, with no margin, and carries the IND pins with the LA and LB texts at its lower edge and the text `inductor2`. The fill-exclusion layers of every metal, Activ and GatPoly cover the same outline.

| Item | Value | Made by |
|---|---|---|
| w, s, d, turns drawn | 4 um, 2 um, 19.57 um, 1 | `python -m ondloopsizer.flow coil` |
| w, s, d, nr_r reported by the kit's LVS deck | 4 um, 2 um, 19.57 um, 1 | `make extract` (the kit's deck in `build/extract/tank_coil`), and `tests/test_layout.py` |
| TopMetal2 inside the marker | 385.12 um2 | `make extract` (`build/extract/tank_coil.json`) |
| Coil layout rules | PASS | `make rules` (`build/vco/rules.txt`) |
| Cell area | 925.5 um2 | `signoff run signoff/vco.toml` |

Our extraction (`ondloopsizer/extract.py`) takes the devices and nets from the kit's LVS database. It writes the coil as `inductor2` with `shunts=0` and puts the capacitance of the ring inside the marker (area and fringe to the substrate, from the ITF stack) half on each end of the coil. The feeds outside the marker are wires, whose resistance comes from KLayout's R extractor. Its square-counting mode gives 0 ohm for a piece that is no longer than it is wide, such as our 4 um by 4 um feeds, so we use its tessellation mode, which lies within 5% of the sheet-resistance figure on these feeds.

| Figure | Value | Made by |
|---|---|---|
| Ring capacitance to the substrate | 9.01 fF | `make extract` |
| Feed capacitance, each | 0.52 fF | `make extract` |
| Feed resistance, each, from the marker edge to the port pin | 8.2 mohm | `make extract` |
| Coupling between the feeds | 0.22 fF | `make extract` |
| Wiring capacitance, ours | 10.26 fF | `make extract` |
| Wiring capacitance, Magic's extraction in signoff | 5.12 fF | `signoff run signoff/vco.toml` (`build/signoff/vco/cells/tank_coil/flat.spice`) |

Ours is twice Magic's figure. Both edges of the ring carry the fringe of a line over a plane, which for a 4 um trace 11.6 um above the substrate is about six times its plate term per unit length, so the fringe makes up 86% of the ring's figure. The 2-pi model's own oxide capacitance (1.34 fF for the whole 23.87 um coil, plate term only) is therefore well below what the extracted netlist carries. The test of the capacitance figures is a 100 um by 100 um TopMetal2 plate hung from a feed of the coil (`tests/test_extract.py`), whose capacitance lies within 1% of a hand calculation from the ITF thicknesses and permittivities.

## Limits

`Coil` refuses a shape other than square and octagon, fewer than one turn or a fractional count, and a w, s or d that is not positive. The innermost centreline side must hold the feed gap with a trace width to spare (s + 2w) on a one-turn coil and a crossing (2s + 3w) on more turns, which sets the least d. For a one-turn square this is d of at least s + w.

## Stack file

`ondloopsizer/itf.py` reads the kit's ITF file into the ordered dielectrics, conductors and vias. Each conductor sits at the bottom of the dielectric listed just before it and may reach into the dielectrics above, as TopMetal2 does. Heights are measured from the bottom of the last dielectric, which we take as the substrate surface. The kit's file splits oxTopMetal2 into two equal slabs under one name, so a dielectric repeated straight after itself with the same ER is read as a second slab, and any other repeated name is an error.

The reader also gives the sheet resistance, the resistivity, the area capacitance to the substrate (F/um2) and the fringe capacitance of one edge to the substrate (F/um). The fringe figure is half of what the Sakurai-Tamaru expression for a line over a plane gives beyond the plate term, eps (0.15 w/h + 2.80 (t/h)^0.222) / 2. For TopMetal2 t/h is 0.26, a little below the range in which that expression was fitted.
