SHELL := /bin/bash
TCLSH ?= tclsh
PYTHON ?= python3
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

PYTHON_MODULES := pytest, liberty, numpy
SAMPLE_LIBS := build/lib/hd_sample__tt_025C_1v80.lib build/lib/hd_sample__tt_125C_1v80_scaled.lib

.PHONY: all setup test sample sample-commit full netlists signoff paths constraints libraries devices gate bench bench-rows clean

all: test sample

setup:
	@if ! command -v $(TCLSH) >/dev/null || ! echo 'package require json' | $(TCLSH) >/dev/null 2>&1; then \
	    $(SUDO) apt-get update && $(SUDO) apt-get install -y tcl tcllib; \
	fi
	@# Debian's own python3 refuses pip without --break-system-packages
	@if ! $(PYTHON) -c 'import $(PYTHON_MODULES)' 2>/dev/null; then \
	    $(PYTHON) -m pip install -r tests/requirements.txt \
	    || $(PYTHON) -m pip install --break-system-packages -r tests/requirements.txt; \
	fi
	@missing=""; for tool in ngspice magic sta yosys signoff; do \
	    command -v $$tool >/dev/null || missing="$$missing $$tool"; \
	done; \
	if [ -n "$$missing" ]; then echo "setup: not on PATH:$$missing" >&2; exit 1; fi

# pytest runs beside the Tcl files and its output is printed after theirs
test: setup
	@mkdir -p build/tests
	@$(PYTHON) -m pytest -q tests/py >build/tests/pytest.log 2>&1 & pytest=$$!; \
	$(TCLSH) tests/all.tcl; tcl=$$?; \
	wait $$pytest; python=$$?; \
	cat build/tests/pytest.log; \
	echo "make test: all.tcl exited with $$tcl, pytest with $$python"; \
	[ $$tcl -eq 0 ] && [ $$python -eq 0 ]

sample: setup
	$(TCLSH) flows/hd_sample.tcl

sample-commit: sample
	mkdir -p liberty
	cp $(SAMPLE_LIBS) liberty/

netlists: setup
	$(TCLSH) flows/netlists.tcl

paths: setup
	$(TCLSH) flows/paths.tcl

constraints: setup
	$(TCLSH) flows/constraints.tcl

libraries: setup
	$(TCLSH) flows/libraries.tcl

devices: setup
	$(TCLSH) flows/devices.tcl

# the fits-only gate at 125 C, on the judge's results of make sample
gate: setup
	$(TCLSH) flows/fits_only_gate.tcl

bench: setup
	$(TCLSH) flows/bench.tcl

bench-rows: setup
	$(TCLSH) flows/bench_rows.tcl

full: setup
	$(TCLSH) flows/hd_full.tcl

# the short report keeps every line that signoff prints but its notes
signoff: full
	@mkdir -p build/signoff_runs reports/signoff
	@commit="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')"; \
	signoff run signoff/hd_full.toml 2>&1 | tee build/signoff_runs/hd_full.log; \
	status=$${PIPESTATUS[0]}; \
	{ echo "# signoff run signoff/hd_full.toml on commit $$commit, notes left out"; \
	  grep -v '^        note:' build/signoff_runs/hd_full.log; } > reports/signoff/hd_full.txt; \
	exit $$status

clean:
	rm -rf build
