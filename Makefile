# ----------------------------------------------------------------------------
# Makefile      lompar netlists, layouts, tests and sign-off
# ----------------------------------------------------------------------------

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
SIZING  := blocks/charge_pump/sizing.toml

# One BLAS thread, so that every run rounds as CI does
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all front netlists layout signoff test test-nbi study clean

all: front

# ============================================================================
# Environment
# ============================================================================

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# ============================================================================
# Fronts
# ============================================================================

front: $(VENV)/.installed
	$(PYTHON) -m lompar.cli front

# ============================================================================
# Views
# ============================================================================

netlists: $(VENV)/.installed
	$(PYTHON) blocks/charge_pump/netlist.py
	$(PYTHON) benches/stage_pulse.py
	$(PYTHON) benches/stage_dc.py

layout: $(VENV)/.installed
	$(PYTHON) layout/output_stage.py

# ============================================================================
# Checks
# ============================================================================

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

test-nbi: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests/test_nbi.py tests/test_sensitivity.py

signoff: netlists layout
	signoff run signoff/charge_pump.toml

study: netlists layout
	$(PYTHON) benches/stage_study.py bleed tt ss_1v62_m40 ff_1v98_125
	$(PYTHON) benches/stage_study.py dummy tt sf_1v98_m40 sf_1v98_125
	$(PYTHON) benches/stage_study.py switches tt

clean:
	rm -rf build
