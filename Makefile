PYTHON3 ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python

# CharLib pins liberty-parser and numpy below the versions that the project takes, so the peer
# run has an environment of its own
PEER_VENV := .venv-peer
CORNERS := tt_025C_1v80 tt_100C_1v80 tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80
RING_CORNERS := tt_n40C_1v80 tt_027C_1v80 tt_125C_1v80

export OMP_NUM_THREADS := 1

# pytest runs beside the studies, which leave a core idle a tenth of their time and share no
# file with it. the .WAIT marks of test keep signoff apart, because it copies build/ for its
# faults while it runs.
MAKEFLAGS += -j2

# the cell and corner whose LVF CI simulates, for the off-grid sigma study
SAMPLE_LVF := --corner tt_027C_1v80 --cell sky130_fd_sc_hd__inv_8

# each long step prints its wall and CPU time, for the budget table of the manual
TIMED := /usr/bin/time -f "time: %e s wall, %U s user, %S s system: %C"

.PHONY: lib test pytest sample studies signoff pending clean parse-benchmark

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "python 3.11 or newer is needed")'
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check \
		"numpy>=1.26" "scipy>=1.11" "lark>=1.1" "matplotlib>=3.7" "pytest>=7.4" \
		"liberty-parser>=0.0.29"
	touch $@

$(PEER_VENV)/installed:
	$(PYTHON3) -m venv $(PEER_VENV)
	$(TIMED) $(PEER_VENV)/bin/python -m pip install --no-cache-dir --quiet --disable-pip-version-check \
		"CharLib==1.0.0" "PySpice==1.5"
	touch $@

lib: $(VENV)/installed $(PEER_VENV)/installed
	$(TIMED) $(PYTHON) -m index_sigma char --out lib $(addprefix --corner ,$(CORNERS))
	$(TIMED) $(PYTHON) -m index_sigma study sigma_off_grid --lib lib --summary lib/sigma_off_grid.txt
	$(TIMED) $(PYTHON) -m index_sigma study sample_step --lib lib --summary lib/sample_step.txt
	$(TIMED) $(PYTHON) -m index_sigma study ring --lib lib --summary lib/ring_reference.toml
	$(TIMED) $(PYTHON) -m index_sigma study ring_sigma --lib lib --summary lib/ring_sigma.toml
	$(TIMED) $(PYTHON) -m index_sigma study peer --lib lib --summary lib/peer.toml
	$(PYTHON) -m index_sigma ring $(foreach corner,$(RING_CORNERS),lib/$(corner)/index_sigma__$(corner).lib) --out lib/ring.txt
	$(PYTHON) -m index_sigma report --after lib

# the sample cells rebuilt whole, and the same cells cut out of the committed libraries
sample: $(VENV)/installed
	$(TIMED) $(PYTHON) -m index_sigma char --sample --lvf-index lib --out build/lib/sample
	$(TIMED) $(PYTHON) -m index_sigma subset --sample --lib lib --out build/lib/committed

pytest: $(VENV)/installed
	$(TIMED) $(PYTHON) -m pytest

parse-benchmark: $(VENV)/installed
	$(PYTHON) -m index_sigma benchmark parse --out build/reports

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

studies: sample $(PEER_VENV)/installed
	$(TIMED) $(PYTHON) -m index_sigma study stepped_resistor
	$(TIMED) $(PYTHON) -m index_sigma study round_trip --lib build/lib
	$(TIMED) $(PYTHON) -m index_sigma study power --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study max_capacitance --lib lib $(addprefix --corner ,$(CORNERS))
	$(TIMED) $(PYTHON) -m index_sigma study timed_path --lib lib $(addprefix --corner ,$(CORNERS))
	$(TIMED) $(PYTHON) -m index_sigma study sdf --lib lib $(addprefix --corner ,$(CORNERS))
	$(TIMED) $(PYTHON) -m index_sigma study sigma_grid --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study sigma_off_grid --lib lib $(SAMPLE_LVF)
	$(TIMED) $(PYTHON) -m index_sigma study sample_step_current --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study sigma_deck --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study sigma_path --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study ring --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study ring_sigma --lib lib
	$(TIMED) $(PYTHON) -m index_sigma study peer --lib lib

signoff: sample
	$(TIMED) signoff run signoff/index_sigma.toml

test: pending sample .WAIT studies pytest .WAIT signoff
	$(PYTHON) -m index_sigma report --after test

clean:
	rm -rf build
