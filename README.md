# ondloopsizer

ondloopsizer sizes an 80 GHz quadrature Colpitts VCO and the charge-pump PLL around it on IHP SG13G2. It runs ngspice on the kit's models, draws the layouts with gdstk, extracts them from the kit's KLayout LVS database and hands every cell to `signoff`. Release 1 is the VCO and Release 2 the phase-frequency detector, charge pump and loop.

Today the flow sweeps the HBT for its peak-fT current density, sizes and draws the tank coil, checks the coil's metal against its model and extracts it, and sizes the quadrature core and writes its schematic (`cells/vco.spice`). It then draws one quarter of the core (`vco_quarter`) around the kit's PCells, checks its coil, extracts it with every device and its wiring, and measures its wiring per net. The whole VCO (`vco`) is drawn from four turned quarters, the bias generator, the tuning network and the two 160 GHz feed coils, its six coils are checked against their models and for congruence about S, it is extracted, and every HBT's current density is checked against the sizer's band. `signoff` signs off the tank coil, the quarter and the VCO as cells (DRC, LVS, extraction), runs the osc, tune and mc benches on the extracted VCO at the three corners of the specification, and plants the VCO's faults. The parts of the specification that are not built or not met yet are listed in `signoff/pending`.

## Running it

On a machine with the tools below, these two commands set up the Python environment and run everything:

    make vco           # HBT sweep, tank coil, layout rules, extraction, VCO sizing and schematic, device library,
                       # quarter cell, its coil rules, its extraction and wiring budget, the whole VCO, its coil
                       # rules, its extraction and the current-density check, on designs/vco.toml
    make density       # the current-density check of every banded HBT on the extracted VCO, at tt
    make test          # the tests
    make characterise  # convergence study of the transient setting on the schematic and the extracted VCO, then the
                       # start-up mode, S-termination and Greenhouse studies, into build/studies (not run in CI)
    make backannotate  # the osc bench at tt with the extracted quarter in the schematic, into build/backannotate (not run in CI;
                       # it exits 1 when a run gives no figure)

The steps are also the subcommands of the installed command `ondloopsizer` (sweep, size, draw, extract), which refuses a bad design file with a clear message.

`make signoff` runs `signoff run signoff/vco.toml` on what `make vco` has built. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Required tools

| Tool | Used for |
|---|---|
| `signoff` | DRC, LVS, extraction check and the specification table; the project's sign-off |
| ngspice (45) | HBT sweep, coil model check and the benches |
| KLayout and its Python module | the kit's LVS deck, which our extraction reads |
| Magic | signoff's reference extraction, against which our capacitance is compared |
| OpenVAF | the Verilog-A VCO model of the loop bench |
| IHP SG13G2 under `$PDK_ROOT` | models, LVS deck, ITF stack and documentation |
| Python 3.11 or later | the package, in `.venv` |

The Python packages are numpy, scipy, sympy, spicelib, gdstk, klayout and pytest, installed from `pyproject.toml` into `.venv` by the Makefile.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ondloopsizer/` | the package: kit access, ngspice runs, HBT sweep, ITF stack, coil model, varactor sweep, VCO sizer and schematic, transient setting, waveform measures, convergence and other studies, device library and layout, layout rules, extraction, wiring budget, back-annotation, command line |
| `designs/` | design inputs with the default specification |
| `cells/` | generated schematic netlists, with their generator in the first line |
| `benches/` | the ngspice decks of the osc, tune and mc benches and `transient.spice`, the one transient setting (method, tolerance, step and length) that they include; their post scripts are `python -m ondloopsizer.post` |
| `models/` | our `inductor2` subcircuit |
| `signoff/` | the configuration, the copied limits files and `pending` |
| `doc/` | the HBT, coil and VCO notes and the design-review table |
| `tests/` | pytest; `tests/cases/` holds our own inputs |

The locked specification is copied into `signoff/` with `rsync -rl --exclude pending` from the steering repository's lock folder, and `signoff run` compares the copies.
