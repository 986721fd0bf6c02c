# ----------------------------------------------------------------------------
# Makefile      lompar netlists, layouts, tests and sign-off
# ----------------------------------------------------------------------------

VENV    ?= .venv
PYTHON  := $(VENV)/bin/python
SIZING  := blocks/charge_pump/sizing.toml

# One BLAS thread, so that every run rounds as CI does
export OMP_NUM_THREADS      := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all front front-window front-check least-area rules netlists layout coupling signoff test test-nbi study branches crossings \
        noise mc offset-mc plots pelgrom area bench-evaluate startup ota-drive clean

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

# Front A of the charge pump takes hours, so it runs in the background and
# picks up the points already in front.csv
front-window: $(VENV)/.installed
	nohup $(PYTHON) -m lompar.cli front blocks/charge_pump --front window --resume \
	    > build/front_window.out 2>&1 &

# The least core area that every other rule allows, with its active rules.
# It takes hours, so it runs in the background and resumes from checkpoint.json.
least-area: $(VENV)/.installed
	mkdir -p build
	nohup $(PYTHON) -m lompar.cli minimum blocks/charge_pump --front area --objective area \
	    --starts 1 --resume > build/least_area.out 2>&1 &

# Each point of front A through the dc bench over its own window, the
# pulse bench and the ota bench at 21 corners
front-check: netlists
	$(PYTHON) blocks/charge_pump/front_check.py fronts/charge_pump/window

# Every sizing rule of the designer's sizing at the 21 corners
rules: $(VENV)/.installed
	$(PYTHON) -m lompar.cli rules blocks/charge_pump

# ============================================================================
# Views
# ============================================================================

netlists: $(VENV)/.installed
	$(PYTHON) blocks/charge_pump/netlist.py
	$(PYTHON) benches/stage_pulse.py
	$(PYTHON) benches/stage_dc.py
	$(PYTHON) benches/dc.py
	$(PYTHON) benches/ota.py
	$(PYTHON) benches/pulse.py
	$(PYTHON) benches/ac.py

layout: $(VENV)/.installed
	$(PYTHON) layout/output_stage.py

# A switch gate line beside a bias net kicks the bias for a whole pulse, and
# 4 fF took 4.5 fC off a DN pulse, so 0.1 fF is allowed for each pair.
coupling: netlists layout
	signoff extract signoff/charge_pump.toml cp_dn_stage cp_up_stage
	$(PYTHON) layout/coupling.py cp_dn_stage --limit 0.1
	$(PYTHON) layout/coupling.py cp_up_stage --limit 0.1

# ============================================================================
# Checks
# ============================================================================

test: $(VENV)/.installed
	$(PYTHON) -m pytest -q

test-nbi: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests/test_nbi.py tests/test_sensitivity.py

signoff: netlists layout
	signoff run signoff/charge_pump.toml

# Both pumps off from a supply ramp of 1 us and of 100 us, with OUT held at
# 0.9 V and with an empty 1 nF loop filter, judged on DUM against OUT
startup: netlists
	$(PYTHON) benches/startup.py tt ss_1v62_m40

# DUM against OUT with the OTA sourcing and sinking 55 uA, the top of the
# pump current, at the window edges and centre of every 1.62 V corner
ota-drive: netlists
	$(PYTHON) benches/ota_drive.py

study: netlists layout
	$(PYTHON) benches/stage_study.py tt sf_1v98_m40 sf_1v98_125

branches: netlists
	$(PYTHON) benches/branches.py tt ff_1v98_125 sf_1v62_m40

CROSSINGS := $(foreach corner,ss_lowrc ff_highrc,$(foreach supply,1v62 1v98,$(foreach temp,m40 125,$(corner)_$(supply)_$(temp))))

# signoff sim exits non-zero when a row is missed, and every run is printed
crossings: netlists
	@for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings.toml dc --corner $$corner --schematic --samples 0 | grep -v '^Not a sign-off'; \
	done

noise: netlists
	$(PYTHON) benches/noise_budget.py tt

# Pelgrom coefficients of the kit's transistors, from pairs at four sizes
pelgrom: $(VENV)/.installed
	$(PYTHON) benches/pelgrom.py

# Area coefficients fitted on the layout generators' rows and stages
area: $(VENV)/.installed
	$(PYTHON) layout/area_fit.py

# Evaluator cost on one thread, a batch of 18 at tt
bench-evaluate: $(VENV)/.installed
	$(PYTHON) benches/bench_evaluate.py blocks/charge_pump --corner tt --batch 18

# tt, and the corner where the 40-sample mismatch_mc row is worst
mc: netlists
	$(PYTHON) benches/mc.py tt sf_1v62_m40

# The OTA's offset estimate at 0.45 V and 0.9 V against 200 samples of the
# ota bench at tt
offset-mc: netlists
	$(PYTHON) benches/offset_mc.py --corner tt --samples 200

# tt, and the corner where mismatch_window is worst
plots: netlists
	$(PYTHON) benches/plots.py ff_1v62_125

clean:
	rm -rf build
