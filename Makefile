PYTHON ?= python3
SPEC ?= specs/sg13g2_1g9.toml
DESIGN ?= designs/sg13g2_1g9.toml
GDS = build/gds/pa_core.gds

.PHONY: all from-design netlist layout check-layout test pytest signoff pending clean

# the main job: size, netlists, layout and the layout's own checks
all:
	$(PYTHON) -m arnica build $(SPEC)
	$(PYTHON) -m arnica check-layout $(GDS)

# netlists and layout from the committed design file, without sizing again
from-design: netlist layout

netlist:
	$(PYTHON) -m arnica netlist $(DESIGN)

layout:
	$(PYTHON) -m arnica layout $(DESIGN) --out $(GDS)

check-layout:
	$(PYTHON) -m arnica check-layout $(GDS)

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/pa_core.toml
	signoff run signoff/mode_shifter.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
