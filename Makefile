PYTHON := .venv/bin/python
TOOL := .venv/bin/ondloopsizer
CELL_PORTS := la lb sub
QUARTER_PORTS := base s x vcb tb gate_bias well p160 out gnd
VCO_PORTS := out0 out90 out180 out270 out160p out160n vtune vcc gnd

.PHONY: all vco hbt coil rules extract size devices quarter quarter-rules quarter-extract quarter-wiring block block-rules block-extract density redraw relayout check-rules check-density backannotate characterise test signoff clean

all: vco

VENV := .venv/installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

vco: hbt coil rules extract size devices quarter quarter-rules quarter-extract quarter-wiring block block-rules block-extract

hbt: $(VENV)
	$(TOOL) sweep --out build/hbt

coil: $(VENV)
	$(TOOL) draw --design designs/vco.toml --sizing build/vco/coil.json \
		--gds build/gds/tank_coil.gds --schematic cells/tank_coil.spice

rules: coil
	$(PYTHON) -m ondloopsizer.layout.coilrules --gds build/gds/tank_coil.gds --schematic cells/tank_coil.spice \
		--report build/vco/rules.txt

extract: coil
	$(TOOL) extract --gds build/gds/tank_coil.gds --schematic cells/tank_coil.spice \
		--top tank_coil --ports "$(CELL_PORTS)" --out build/extract/tank_coil.spice --work build/extract/tank_coil

size: hbt
	$(TOOL) size --design designs/vco.toml --sweep build/hbt --out build/vco/sizing.json --schematic cells/vco.spice \
		--work build/vco/work

devices: size
	$(DEVICES)

quarter: devices
	$(PYTHON) -m ondloopsizer.layout.quarter --schematic cells/vco.spice --devices build/gds/devices.gds \
		--gds build/gds/vco_quarter.gds

quarter-rules: quarter
	$(PYTHON) -m ondloopsizer.layout.coilrules --gds build/gds/vco_quarter.gds --schematic cells/vco.spice \
		--top vco_quarter --report build/vco/quarter_rules.txt

quarter-extract: quarter
	$(TOOL) extract --gds build/gds/vco_quarter.gds --schematic cells/vco.spice --top vco_quarter \
		--ports "$(QUARTER_PORTS)" --out build/extract/vco_quarter.spice --work build/extract/vco_quarter

quarter-wiring: quarter-extract
	$(PYTHON) -m ondloopsizer.wiring --extracted build/extract/vco_quarter.spice --out build/vco/quarter_wiring.toml

# WHOLE VCO
# The fault builds remake the drawing and extraction from the committed schematic with `make relayout`, which
# leaves the sizer out.
DEVICES = $(PYTHON) -m ondloopsizer.layout.devices --schematic cells/vco.spice --out build/gds/devices.gds \
	--work build/devices
BLOCK = $(PYTHON) -m ondloopsizer.layout.vco --schematic cells/vco.spice --devices build/gds/devices.gds \
	--gds build/gds/vco.gds --core build/vco/core_box
BLOCK_RULES = $(PYTHON) -m ondloopsizer.layout.coilrules --gds build/gds/vco.gds --schematic cells/vco.spice \
	--top vco --congruent --centre 0 0 --report build/vco/vco_rules.txt
BLOCK_EXTRACT = $(TOOL) extract --gds build/gds/vco.gds --schematic cells/vco.spice --top vco \
	--ports "$(VCO_PORTS)" --out build/extract/vco.spice --work build/extract/vco --meshed $$(cat build/vco/core_box)
DENSITY = $(PYTHON) -m ondloopsizer.density --netlist build/extract/vco.spice --schematic cells/vco.spice \
	--sizing build/vco/sizing.json --corner tt --report build/vco/density.txt --work build/vco/density

block: devices
	$(BLOCK)

block-rules: block
	$(BLOCK_RULES)

block-extract: block
	$(BLOCK_EXTRACT)

density: block-extract
	$(DENSITY)

redraw:
	$(DEVICES)
	$(BLOCK)

relayout: redraw
	$(BLOCK_EXTRACT)

check-rules:
	$(BLOCK_RULES)

check-density:
	$(DENSITY)

backannotate: quarter-extract
	$(PYTHON) -m ondloopsizer.backannotate --schematic cells/vco.spice --quarter build/extract/vco_quarter.spice \
		--corner tt --out build/backannotate

characterise: block-extract
	$(PYTHON) -m ondloopsizer.convergence --schematic cells/vco.spice --extracted build/extract/vco.spice \
		--out build/studies
	$(PYTHON) -m ondloopsizer.studies all --netlist cells/vco.spice --out build/studies

test: $(VENV)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/vco.toml

clean:
	rm -rf build
