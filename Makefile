PYTHON := .venv/bin/python
TOOL := .venv/bin/ondloopsizer
CELL_PORTS := la lb sub

.PHONY: all vco hbt coil rules extract size characterise test signoff clean

all: vco

VENV := .venv/installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e ".[test]"
	touch $@

vco: hbt coil rules extract size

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

characterise: size
	$(PYTHON) -m ondloopsizer.studies all --netlist cells/vco.spice --out build/studies

test: $(VENV)
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/vco.toml

clean:
	rm -rf build
