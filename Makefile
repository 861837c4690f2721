SPEC ?= specs/sg13g2_1g9.toml
DESIGN ?= designs/sg13g2_1g9.toml
GDS = build/gds/pa_core.gds
VENV = build/venv
PYTHON = $(VENV)/bin/python
BASE_PYTHON ?= python3

.PHONY: all venv from-design netlist layout check-layout midsupply test pytest signoff pending clean

# the main job: size, netlists, layout and the layout's own checks
all: venv
	$(PYTHON) -m arnica build $(SPEC)
	$(PYTHON) -m arnica check-layout $(GDS)

# The venv is made again whenever its copy of pyproject.toml differs from the project's. The check
# compares contents, not times, because signoff builds its faults in a copy of the project.
venv:
	@if [ ! -x $(PYTHON) ] || ! cmp -s pyproject.toml $(VENV)/pyproject.toml; then \
		echo "setting up $(VENV)"; \
		rm -rf $(VENV) && \
		$(BASE_PYTHON) -m venv $(VENV) && \
		$(PYTHON) -m pip install -q --upgrade pip && \
		$(PYTHON) -m pip install -q -e . && \
		cp pyproject.toml $(VENV)/pyproject.toml; \
	fi

# netlists and layout from the committed design file, without sizing again
from-design: netlist layout

netlist: venv
	$(PYTHON) -m arnica netlist $(DESIGN)

layout: venv
	$(PYTHON) -m arnica layout $(DESIGN) --out $(GDS)

check-layout: venv
	$(PYTHON) -m arnica check-layout $(GDS)

# the mid-supply bench on the schematic, outside the sign-off rows
midsupply: venv
	$(PYTHON) -m arnica midsupply $(DESIGN)

test: all pytest signoff pending

pytest: venv
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/pa_core.toml
	signoff run signoff/mode_shifter.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
