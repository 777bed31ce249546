PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNERS := tt_025C_1v80

export OMP_NUM_THREADS := 1

.PHONY: lib test pytest built-lib studies signoff pending clean parse-benchmark

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "python 3.11 or newer is needed")'
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check \
		"numpy>=1.26" "scipy>=1.11" "lark>=1.1" "pytest>=7.4" "liberty-parser>=0.0.29"
	touch $@

lib: $(VENV)/installed
	$(PYTHON) -m index_sigma char --out lib $(addprefix --corner ,$(CORNERS))

built-lib: $(VENV)/installed
	$(PYTHON) -m index_sigma char --out build/lib $(addprefix --corner ,$(CORNERS))

pytest: $(VENV)/installed
	$(PYTHON) -m pytest

parse-benchmark: $(VENV)/installed
	$(PYTHON) -m index_sigma benchmark parse --out build/reports

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

studies: built-lib
	$(PYTHON) -m index_sigma study stepped_resistor
	$(PYTHON) -m index_sigma study round_trip --lib build/lib
	$(PYTHON) -m index_sigma study max_capacitance --lib build/lib $(addprefix --corner ,$(CORNERS))

signoff: built-lib
	signoff run signoff/index_sigma.toml

test: pending pytest studies signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
