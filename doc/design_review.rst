Design review
=============

The plan was reviewed once before any design work. Three reviewers who had no
part in it got only the requirements and the plan, and each hunted one kind of
failure across the whole design (ordinary operation, limits and error cases, or
the budgets). After a prototype of the core, one outside reviewer got the
requirements and the changed plan (rows 12 to 20). A later change to the
architecture gets the same kind of review from one outside reviewer, who sees
only the requirements and the changed plan. Every finding becomes a row of the
table below, numbered on. Row 11 came from the second inductance method of the
coil model, and rows 21 on come from the design of the quadrature core on its
schematic and its review. The last column names the test or run that covers
each finding, and for those not built yet the pending rows that carry the work.
Runs named "signoff spec run" are ``signoff run signoff/vco.toml --only spec``
on the committed schematic; their figures are in the VCO note. The failing
cases of rows 21 to 26 were measured during the design, with the osc bench's
deck on earlier versions of the schematic (the sizer's output before commit
5f59f2c, and one-off variants of it), and no command of the project repeats
them; rows 27 to 31 quote the outside reviewer's own runs. Rows 32 on come from
drawing and extracting the quarter cell. Their failing cases were seen on the
drawing in progress, with the kit's LVS deck, our extraction and the
back-annotation runner, and the first drawing's netlists were not kept. Rows
39 to 46 come from drawing and extracting the whole VCO, with the kit's decks,
our extraction and the density check on the drawing in progress. Rows 47 to
50 come from the convergence study of the bench setting (the third review round
of the plan asked for rows 47 and 48), and their failing cases are the study's
own runs on the schematic and extraction of commit 8dd3a97. Row 51 comes from
one-off supply-edge runs on the extraction built from the sources of commit
a5305c2 (VCO note, section Ports).

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 28

   * - No.
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run that covers it
   * - 1
     - high
     - With the cascode bases referred to ground, the resting cascode Vce
       reaches 1.67 V at fast_cold, over the breakdown row before any swing.
     - The star centre and the cascode bases are referred to VCC, and the
       headroom table holds at 3.135 and 3.465 V with corner Vbe.
     - The breakdown row of the signoff spec run at three corners and three
       tuning voltages (schematic), and the sizer's headroom check with its
       tests in ``tests/test_sizer.py`` (a peak just past 1.6 V at either
       corner fails). The extracted item waits for the layout
       (``vco:spec:breakdown``).
   * - 2
     - medium
     - A core Vce of 0.9 V under a 0.62 V base swing forward-biases the
       base-collector junction at the current peak, where fT collapses.
     - The core Vce is raised to 1.1 V, the base swing is held to 0.45 V, and
       the osc bench prints the peak base-collector voltage.
     - ``vbc_peak_v`` of the osc bench at every corner, quoted in the VCO
       note. Row 23 lowers the core Vce again and states the cost.
   * - 3
     - high
     - An sg13_hv tail for 7 mA at 0.25 V puts about 145 fF on the emitter,
       which drops the start-up ratio below 1 at slow_hot, and DC gm hid it.
     - An npn13G2 tail biased from an sg13_hv mirror, and start-up from a
       simulated 80 GHz one-port at slow_hot with a ratio of at least 2.
     - The sizer's start-up check at slow_hot at both tuning ends (``make
       vco``), its tests in ``tests/test_sizer.py`` (1.99 fails, 2.0 passes,
       worst of two in both orders), and the tune rows at slow_hot in the
       signoff spec run.
   * - 4
     - high
     - A varactor gate at mid-rail with its body on the substrate overstresses
       the thin oxide at rest, and osc looked only at mid tuning.
     - A divided tuning input, an AC-coupled gate biased mid-window, the body
       tied to source and drain in an isolated well, and osc at all three
       tuning voltages, counting every gate terminal.
     - The thin-oxide row of the signoff spec run at three corners and three
       tuning voltages (``vlv_peak_v`` counts gate to source, drain and body of
       every sg13_lv device), and ``tests/test_post.py``.
   * - 5
     - high
     - Pair B settles as readily with out90 leading as lagging, so a run in
       the other sequence showed 180 degrees of quadrature error.
     - The error is taken in the sequence that the run settled in, the
       sequence is printed, and the datasheet states that start-up sets it.
     - ``tests/test_waveform.py`` (both sequences, 2.9 and 3.1 degrees in
       each, an inverted output, rising against falling edges) and the mode
       study of the VCO note, which starts the pairs in phase in both kick
       orders.
   * - 6
     - high
     - The npn13G2 model scales with Nx alone, so a halved le changes nothing
       and a halved cascode Nx moves no specification row reliably.
     - The fault halves Nx of one cascode, its swing and balance entries stay
       as a listed miss when not caught, and a current-density check of every
       HBT against its band is the catch that does not rely on margins.
     - Not built yet (``todo:fault_half_cascode``, ``todo:density_check``).
       The sizer now sets each HBT's band (``core.band_ma_per_emitter`` of
       ``build/vco/sizing.json``) for that check to read.
   * - 7
     - medium
     - A TopMetal2 strap inside a coil's IND marker is merged into the coil
       body by the kit's LVS deck, so the short passes LVS.
     - The LVS fault's strap crosses the feed lines outside the marker, and
       the layout rule script checks that the metal inside each marker is
       exactly the modelled ring.
     - Partly covered by the coil rule script and its strap test in
       ``tests/test_coilrules.py``. The ``[[fault]]`` entries are not built
       yet (``todo:fault_strap_outside_marker``,
       ``todo:fault_strap_inside_marker``).
   * - 8
     - medium
     - A 5% corner spread shifts the planned 77 to 83 GHz band off 80 GHz at
       both extreme corners, and a loop bench with one tuning curve hid it.
     - Two binding rows hold 80 GHz with 1 GHz to spare at every corner, and
       the loop bench fails when any of the five corners lacks a tuning curve.
     - The target rows of the signoff spec run (schematic). The lock row and
       the missing-corner test are not built yet (``cp:spec:lock``,
       ``todo:loop_bench``).
   * - 9
     - medium
     - Read on a single output ten periods after an injection, the ISF is
       several dB off because the pairs are still sharing the phase step.
     - The ISF takes the shift of the mean phase of the four outputs, and the
       long form checks that the difference between the pairs has decayed.
     - Not built yet (``vco:spec:phase_noise``, ``todo:pnoise_bench``).
   * - 10
     - high
     - At 0.89 core-minutes a transient, the mismatch samples, an ISF run per
       phase point and a fault per row add up to about 120 CI minutes.
     - Injections of a node class share one run, mismatch runs at one tuning
       voltage, only the named faults get entries, and an overrun cuts periods
       of the short forms, never corners or samples.
     - Step times printed by ``.ci/run`` on every run. The schematic benches
       are measured; extraction, pnoise and the faults are not built
       (``todo:ci_budget``).
   * - 11
     - high
     - The tank coil is sized to 60 pH by the current-sheet expression, but
       the Greenhouse sum of the drawn coil, with its feed gap and the 3 um
       of TopMetal2, gives 44.8 pH, which would put the tank about 16% high.
     - The changed plan keeps the current sheet as the model of record, the
       sizer prints the Greenhouse value beside it, and the datasheet gives
       the band with the Greenhouse coil as a stated model risk.
     - The sizer's report, the Greenhouse study of the VCO note, and the
       expected failures of ``tests/test_spiral.py``, which stay as listed
       misses.
   * - 12
     - high
     - With 150 fF at S the pairs settled in quadrature at tt and fast_cold
       but drifted towards in phase at slow_hot, and with 50 to 100 fF they
       locked in phase. The S capacitor was chosen by no rule.
     - The sizer designs the S termination from the common-mode network at
       2 f0 and 4 f0, with a resistive part at 2 f0 that damps the in-phase
       mode at every corner and tuning voltage.
     - The sizer's star step (impedance at 2 f0 and 4 f0 printed, capacitor
       from the in-phase resonance, row 21), the quadrature row of the
       signoff spec run at three corners and three tuning voltages, and the
       mode study of the VCO note.
   * - 13
     - high
     - A low impedance from XA or XB to ground at f0 made each quarter a
       single-ended Colpitts, with the pairs at 0 or 180 degrees.
     - XA and XB float at f0, and the 160 GHz output is collected behind the
       cascodes at the common node of each pair's collector loads.
     - The schematic (2 kohm rppd feeds of XA and XB, nothing else on them),
       the quadrature rows and ``p2_dbm`` of the signoff spec run.
   * - 14
     - high
     - The tail reached 1.69 V of Vce at fast_cold, and the varactor gate
       reached 1.63 V at the top of the tuning line.
     - Every HBT's resting Vce plus its swing is held under 1.6 V at
       fast_cold, and the varactor's DC window is capped below 1.32 V less
       its swing.
     - The breakdown and thin-oxide rows of the signoff spec run, and the
       sizer's headroom check (rows 22 and 23).
   * - 15
     - medium
     - The corners moved f0 by -6.4% and +2.3%, and 10.3% of tuning does not
       hold 79 to 81 GHz at every corner.
     - The band needs at least 11.4% at tt, and the sizer places it from its
       own measured corner spread.
     - The sizer's band step (targets from the spread of its own transients,
       tests of ``band_targets`` in ``tests/test_sizer.py``) and the four band
       rows of the signoff spec run. Row 24 narrows the spread instead of
       widening the band.
   * - 16
     - medium
     - A 5 ns transient costs 17 s and settles the quadrature in 1.5 to
       2.5 ns, and the HBT's thermal time constant is about 5 ns.
     - Short forms of at least 5.5 ns, started near the wanted state, the
       time step set by the time-step study, and 0.7 core-minutes per
       extracted transient as the budget.
     - The convergence study of the VCO note sets the bench's method,
       tolerance, step and length (rows 47 and 48). CI step times in the
       closing note of each submission and in the VCO note.
   * - 17
     - high
     - A degeneration that takes the supply step needs three to four times
       the current, and the tail had no room for its own Vce at slow_hot.
     - The tail current is held constant over supply, the degeneration drop
       is at most 0.1 V, and the osc bench prints the tail's least Vce.
     - ``tail_vce_min_v`` of the osc bench, the core_current and breakdown
       rows, and the sizer's headroom check (tail under 0.3 V fails).
   * - 18
     - high
     - A 0.9 V window in the middle of the varactor's 0.4 to 1.3 V range put
       1.70 V across the gate under swing, and a plain divider cannot move
       the window.
     - The DC window is capped at 1.32 V less the gate swing, and the input
       is mapped onto it by a divider and an offset from the well's bias.
     - The thin-oxide and tuning-range rows of the signoff spec run, and the
       tuning-map test in ``tests/test_sizer.py``. Row 24 moves the window.
   * - 19
     - medium
     - The pair's 160 GHz node had no DC feed that fits the headroom.
     - Each 160 GHz node is fed from VCC by a coil of our own that resonates
       with the node near 2 f0.
     - The feed coils of the schematic, sized by the sizer from the node's
       capacitance at 2 f0, and ``p2_dbm`` of the signoff spec run. Their
       layout, rule script and LVS are not built (``todo:feed_coil_layout``).
   * - 20
     - high
     - The CI budget did not close once fault builds and the tuning curves at
       five corners were counted.
     - One patched build for the cascode fault, tuning curves made by
       ``make characterise``, and a plan of about 52 minutes.
     - CI step times in the closing note of each submission
       (``todo:ci_budget``).
   * - 21
     - high
     - The plan placed the resonances of the S network away from 2 f0 and
       4 f0. With the in-phase common-mode resonance at 126 GHz, below the
       148 to 176 GHz second-harmonic band (175 fF at S), the pairs drifted
       towards in phase at fast_cold at both tuning ends; with 60 fF or
       120 fF other corners failed.
     - The sizer puts the in-phase common-mode resonance at 0.975 of the
       middle of the 2 f0 band at tt (90 fF), where the in-phase mode sees
       a high, lossy impedance and the quadrature state leaves S at rest.
       The impedance at 4 f0 stays low (0.3 - 6.8j ohm).
     - The quadrature row of the signoff spec run at three corners and three
       tuning voltages, the mode study and the S-termination study of the
       VCO note.
   * - 22
     - high
     - The breakdown row counts every npn13G2. The first bias generator put
       2.1 to 2.5 V across the larger HBT of the PTAT core and across an
       HBT follower, whose collectors sat near the supply.
     - An sg13_hv_nmos cascode above the PTAT HBT, a diode-connected mirror
       HBT and no HBT follower; every bias HBT stays at 0.9 V or less.
     - The breakdown row of the signoff spec run, and the sizer's headroom
       check, which includes the bias HBTs (``tests/test_sizer.py``).
   * - 23
     - high
     - With C2 below C1 the emitter swings about 0.55 V, so a core resting at
       1.05 V reached 1.60 to 1.64 V at every corner.
     - The core rests at 0.95 V at tt and the cascode takes the 0.1 V. The
       cost is a peak base-collector voltage of up to 0.57 V at fast_cold,
       above the 0.45 V of row 2.
     - The breakdown row of the signoff spec run, ``vbc_peak_v`` of the osc
       bench in the VCO note.
   * - 24
     - high
     - With the varactor window in inversion and on its depletion plateau,
       the corners spread the top of the band by 13.6% between slow_hot and
       fast_cold, more than the 11.1% that f_max at fast_cold and
       target_high at slow_hot leave, so no band fits.
     - The gate-to-channel window is 0.2 to 0.6 V, on the steep part of the
       C-V curve, where the slow MOS corner moves the varactor against the
       slow HBT and capacitor corners, and C2 is 0.9 times C1. The sizer
       refuses a design whose spread leaves no band.
     - The four band rows of the signoff spec run, and the band tests in
       ``tests/test_sizer.py`` (a spread without room fails).
   * - 25
     - medium
     - With one well node for the four varactors, the pairs drifted towards
       in phase at the bottom of the tuning range, where the varactors are
       deepest in inversion.
     - Each quarter's varactor has a local well node with 2 pF of
       decoupling and a 10 kohm feed from the tuning line.
     - The quadrature row at vtune 0.5 V in the signoff spec run.
   * - 26
     - medium
     - With a 20 kohm gate feed the varactor gates settle with a time
       constant of about 5 ns, so f0 was still drifting at the end of the
       6 ns short form and halving the 0.1 ps step moved it by 0.13%.
     - A 5 kohm gate feed and a bench step of 0.05 ps. Halving that step
       still moved f0 by 0.24% at fast_cold without a trend with the step,
       which row 47 traced to the default tolerance.
     - The convergence study of the VCO note (rows 47 and 48).
   * - 27
     - high
     - Outside review of the changed plan: the kit gives every npn13G2 a 10%
       area spread (one sigma) whatever its Nx, which detunes the pairs by
       far more than the lock range of the S coupling. In the review's own
       runs a 3% offset between the pairs gave 4 degrees and a 10% offset
       15 degrees; at slow_hot and fast_cold one sigma unlocked the pairs.
     - None that holds the row. Splitting every HBT into four Nx = 1 devices
       averages the spread and halved the misses (attempt 3 of the VCO
       note); a coupling many times stronger would be needed. The row stays
       unmet with its best figure.
     - The quadrature_mc row of the signoff spec run
       (``vco:spec:quadrature_mc/schematic``) and the three attempts of the
       VCO note.
   * - 28
     - high
     - Outside review: which mode wins depends on a narrow S resonance. With
       84 fF a start 14 degrees from in phase locked in phase at slow_hot,
       vtune 0.5 V, while 90 fF reached quadrature; at fast_cold, vtune 0.5 V
       the pull-in takes about 2 ns per e-fold. The resonance moves about 9%
       across the corners and 2 f0 about 5.5%.
     - Not fixed. The mode study starts both pairs in phase at every corner
       and both tuning ends, and the S-termination study sweeps the
       capacitor; a sizer stop from in-phase starts and an S network of lower
       Q are open items.
     - The mode and S-termination studies of the VCO note, and the
       quadrature row of the signoff spec run.
   * - 29
     - high
     - Outside review: with the tank coil at its Greenhouse value (44.8 pH)
       the band moves up by about 15%, and f_max and target_low fail at
       every corner by up to 10 GHz.
     - Kept as a stated model risk, as the plan decides. No field solver is
       on the machine, so no third value can settle it here.
     - The Greenhouse study of the VCO note.
   * - 30
     - low
     - Outside review: the sizer's headroom table looked only at the tuning
       ends, while the largest core Vce (1.54 V at fast_cold) is at mid
       tuning; and the sizer recorded the core's Cbe as zero.
     - The sizer's corner transients run at mid tuning too, and Cbe is kept
       in fF.
     - The headroom table of the VCO note (``make vco``).
   * - 31
     - low
     - Outside review: the output-power stretch row reads -6.30 dBm at
       fast_cold against -6 dBm.
     - Accepted as a stretch miss; the row gates nothing.
     - ``pout_dbm`` of the signoff spec run.
   * - 32
     - medium
     - The kit's deck cuts device layers out of a coil where they reach into
       the lead section of its IND marker. With the core HBT overlapping it,
       the deck reported w 3.9 um and d 24.07 um, and LVS failed.
     - Every device is kept clear of the IND marker.
     - lvs of ``vco_quarter`` in the signoff run.
   * - 33
     - low
     - The kit's deck reports d = 0 for a coil whose feed gap sits at a
       corner instead of the middle of a side (a trial to shorten the lead to
       S).
     - The coil keeps its gap in the middle, and the lead to S is 18.8 um.
     - lvs of ``tank_coil`` and ``vco_quarter``.
   * - 34
     - high
     - The quarter's TopMetal2 leads outside the coil's marker (24.3 um) add
       12.3 pH to the 60 pH tank. Left out, with the 23.87 um coil and its
       26.4 um of leads, they would put the band about 10% low.
     - The sizer sizes the coil for 60 pH with its leads (d 19.57 um instead
       of 23.87 um), and the ``inductor2`` model takes ``lead=`` in the
       schematic and in our extraction.
     - ``test_coil_with_leads_holds_the_design_inductance``,
       ``test_ngspice_leads_add_the_bar_inductance``,
       ``test_drawn_leads_equal_the_sized_leads``.
   * - 35
     - high
     - First drawing: 22 ohm from the base to the coupling capacitor, 6.7 ohm
       from the varactor to its well decoupling, and the decoupling's ground
       plate reached ground only through the substrate. The extracted
       quarter did not oscillate at any tuning voltage.
     - A TopMetal1 bus from the base stack to the coupling capacitor, the
       varactor's gate strap under the capacitor's bottom plate with vias on
       every level, the well tie joined to the ring along its length, and a
       Metal5 ground strap (0.41, 1.4 and 0.09 ohm).
     - The back-annotation of the VCO note.
   * - 36
     - high
     - Back-annotated, the drawn quarter's wiring (15.7 fF at each base,
       19.9 fF at each varactor gate, 9.0 fF at each emitter, by our
       extraction) moves f0 by -16.7% at tt and 1.65 V, far out of the band.
       With the wiring in the sizer's benches no varactor gives the band at
       60 or 45 pH, and at 35 pH the core does not start at fast_cold.
     - Not fixed. The wiring must shrink at the base and the gate, or the
       varactor needs a larger capacitance ratio, or the tank a smaller
       inductance with shorter leads; each changes the plan and needs a
       design review.
     - The back-annotation of the VCO note; ``todo:recentring``.
   * - 37
     - medium
     - With one extracted quarter and three schematic ones the two pairs do
       not lock and run at different frequencies. With 2 fF added to one
       quarter's base and emitter they locked with 12 to 32 degrees of
       quadrature error.
     - Not fixed; the same weak coupling at S as the mismatch row.
     - The back-annotation of the VCO note; ``quadrature_mc`` on pending.
   * - 38
     - low
     - KLayout's resistor extractor stopped with an internal error in its
       mesh refinement on the tb net, whose pin covered its whole Metal2.
     - The extraction tries a looser angle bound once and otherwise stops
       with an error naming the net; the pin is drawn at the end of a longer
       wire.
     - ``make quarter-extract``.
   * - 39
     - medium
     - The C2 plates of a pair meet through S on a Metal4 arm 1 um wide and
       82 um long: 10 ohm in our extraction, in series with C2 in the pair's
       differential loop. The loop's inductance (about 50 pH by its length)
       is not extracted, because the extraction holds R and C only.
     - Not fixed. The arms can widen to 1.9 um inside their bands; the
       loop's inductance needs a model of its own.
     - The extraction section of the VCO note.
   * - 40
     - low
     - The kit's LVS deck joins TopMetal1 that touches an IND marker's edge
       to the coil's core: the vcc strap of a feed coil, drawn along the
       marker, shorted the coil's two feeds.
     - The strap keeps 1 um off the marker.
     - ``signoff run signoff/vco.toml``: lvs of ``vco``.
   * - 41
     - medium
     - KLayout's resistor mesh had not finished after 20 minutes on the rings
       and on a bias line, and stopped with an internal error on the S net
       (a TopVia2 array under the star) and on the tail and gate nets.
     - Nets that leave the square of the quarters are cut into squares; a
       failing mesh is tried with each via array as one cut, then with a
       looser angle, then cut into squares. The extraction's summary names
       every net that fell back.
     - ``tests/test_extract.py`` (the S net as a case); ``make
       block-extract``.
   * - 42
     - low
     - The kit's deck orders a coil's and a resistor's terminals by place, so
       its comparison paired no device of the quarters turned by 90 and 270
       degrees, and their bases came out named after the coil's LA text.
     - Devices are paired by turning those of quarter 0 about S and by
       unique size, and every coil takes the schematic's order.
     - pex of ``vco`` in ``signoff run signoff/vco.toml``;
       ``tests/test_extract.py``.
   * - 43
     - low
     - Our extraction counted a poly resistor's heads twice: the poly from
       the body's edge to the contacts, on top of the model's end
       resistance (3.4 ohm at the quarter's 160 GHz node, 13.9 ohm in the
       well feed).
     - A resistor's head meets its net on its Metal1.
     - ``make quarter-extract``.
   * - 44
     - high
     - On the extracted VCO the banded HBTs run at 1.34 mA per emitter at tt,
       2.8% under the band's low edge of 1.38 mA, against 1.50 mA on the
       schematic. The tail's emitter net falls back to squares, which counts
       the degeneration's 20 um head as a line (3.15 ohm in series with the
       16.7 ohm degeneration) although a Metal2 strap covers it.
     - Not fixed.
     - ``make density``; ``vco:faults:half_cascode_density`` on pending.
   * - 45
     - medium
     - A cascode with half its Nx carries 2.99 mA per emitter, inside the
       band, whose upper edge is the model's 3.0 mA limit rather than an fT
       edge. The density check cannot catch it.
     - Not fixed.
     - ``vco:faults`` on pending.
   * - 46
     - low
     - Our extraction counts each feed coil's TopMetal2 outside its marker as
       lead (68 um), so the 160 GHz node resonates lower than the sizer
       planned.
     - Not fixed.
     - The extraction section of the VCO note.
   * - 47
     - high
     - The osc, tune and mc decks set no tolerance, so ngspice ran them at
       reltol = 1e-3. Against a 12 ns reference (gear, 0.025 ps, reltol
       1e-5) that tolerance holds at no step: on the extracted VCO at tt
       and 1.65 V the first bench (gear, 0.05 ps) reads f0 0.12% low and the
       quadrature error 2.5 degrees off, and at 0.025 ps f0 reads 2.0% low.
       The first time-step study's 0.24% at fast_cold was the same fault.
       Gear at 0.1 ps and reltol 1e-4 also reads f0 0.115% low on the
       schematic at tt.
     - One transient setting, ``benches/transient.spice``, from the
       convergence study over both netlists, three corners, three tuning
       voltages and four mismatch samples of each: trap, 0.1 ps, reltol
       1e-4. The osc, tune and mc decks include it, and the sizer, the
       studies and the back-annotation read it; a bench that sets its own
       transient or tolerance is refused. Not met in full: no setting of
       the study holds at every point (``todo:timestep_study``).
     - The convergence study of the VCO note; ``tests/test_transient.py``
       (every deck under ``benches/``); ``tests/test_convergence.py``.
   * - 48
     - high
     - The first short form ran 6 ns and the mc bench 4.5 ns. The schematic
       at fast_cold and 0.5 V still closes on quadrature after 6 ns (1.73
       degrees at 6 ns, 0.13 degree at 12 ns), and three points locked 30
       to 65 degrees off quadrature creep by about 0.1 degree per ns. The
       review's 0.35 saving was measured at tt at 4 ns.
     - The bench's length is the longest settling time of the counted
       points against a 12 ns reference, rounded up to 0.5 ns (11 ns), and
       the cost of the setting is quoted at that length (1.07 of the first
       bench's Newton iterations). The mc bench runs the osc bench's length
       again.
     - The convergence study of the VCO note; the CI cost section of the
       VCO note.
   * - 49
     - medium
     - f0 keeps falling after the 12 ns reference: on the schematic at tt
       and 1.65 V from 81.728 GHz at 12 ns to 81.630 GHz at 40 ns, with a
       time constant of about 20 ns, four times the HBTs' thermal one. With
       the tuning network's 2 pF decoupling capacitors at a tenth of
       their area the drift grew (0.45% over 20 ns) and quickened, so the
       tuning network's bias nodes take part. The cause is not established.
     - Not fixed. The 12 ns reference does not cover it, so every f0 read
       from the benches sits slightly above the oscillator's steady state.
     - The drift run of the convergence study.
   * - 50
     - high
     - At the points where the pairs lock far from quadrature (the extracted
       VCO at slow_hot and at fast_cold and 2.8 V, mismatch samples 1 to 4)
       the quadrature error moves by 0.1 to 1.3 degrees between settings
       that agree on f0 within 0.03%. There the lock turns about 8.5
       degrees per percent of pair detuning, so no affordable step holds
       the error to 0.1 degree, and trap at 0.1 ps misses at 7 of the 18
       counted points.
     - Not fixed. A stronger quadrature coupling lowers the sensitivity;
       until then the row stays open with its misses.
     - The candidates table of the convergence study;
       ``todo:timestep_study``.
   * - 51
     - medium
     - A 0.1 ns vcc edge lifts the cascodes to 2.568 V, past the breakdown
       row, as their base line charges (1 pF DC blocks).
     - Condition of use: vcc ramps over at least a microsecond.
     - VCO note, section Ports.
