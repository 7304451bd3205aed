# =============================================================================
# Makefile                       nevquad build, benches and tests
# =============================================================================

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
PYTHON     ?= python3
# phase-noise plot: the parameter file the model bench wrote at tt
MODEL_PARAMS ?= build/signoff/nevquad/spec/model/tt/params_tt.json

LEAF_SCH   := $(wildcard cells/*.sch)
LEAF_SPICE := $(patsubst cells/%.sch,build/cells/%.spice,$(LEAF_SCH))

.PHONY: all cells logic setup test loop loop-transistor inj-spur model-bench sweep plots clean

all: cells logic

# ---- set-up -------------------------------------------------------------------
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ---- leaf cells: xschem netlists ---------------------------------------------
# xschem comments out the top-level .subckt lines; they are restored so that
# each leaf netlists as a subcircuit of its own.
cells: $(LEAF_SPICE)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/cells -N $*.raw.spice $< > build/cells/$*.log 2>&1
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' \
	    build/cells/$*.raw.spice > $@
	grep -q '^\.subckt $* ' $@

# ---- logic --------------------------------------------------------------------
logic:
	bash tests/logic/build.sh

# ---- tests --------------------------------------------------------------------
# Measurement code, model and logic; the benches run under signoff.
test: setup all
	$(PYTHON) -m pytest -q tests
	bash tests/logic/lint.sh
	bash tests/logic/run_reset.sh
	bash tests/logic/run_function.sh
	bash tests/logic/run_reset_fault.sh
	bash tests/logic/run_function_fault.sh
	bash tests/logic/run_cosim_smoke.sh

# ---- main job: the typical closed loop ----------------------------------------
# Fits and the settling run, as the loop bench runs them in CI
loop: setup all
	$(PYTHON) benches/loop/run.py settling

# Transistor run of the loop alone, after the fits: about 50 minutes at tt
loop-transistor: setup all
	$(PYTHON) benches/loop/run.py transistor

# Spur, weak f_L and turn phases on transistors: about 2 CPU hours a corner
# (spur search, step, tracked code and both sides; measured at tt)
inj-spur: setup all
	$(PYTHON) benches/inj/run.py

# Model bench at one corner (CORNER=tt|slow|fast), outside CI
CORNER ?= tt
model-bench: setup all
	mkdir -p build/model
	cat signoff/nevquad.toml benches/model/bench.toml > build/model/nevquad_model.toml
	signoff sim build/model/nevquad_model.toml model --corner $(CORNER) --out build/model/$(CORNER)

# ---- longer runs, results recorded in doc/records -----------------------------
sweep: setup
	mkdir -p doc/records
	for corner in tt slow fast; do \
	    $(PYTHON) -m model.sweep --params model/params_$$corner.json \
	        > doc/records/model_sweep_$$corner.txt 2>&1 || true; \
	done

plots: setup
	$(PYTHON) -m model.plot_noise --params $(MODEL_PARAMS) --run "model bench, $(MODEL_PARAMS)"
	$(PYTHON) benches/osc/plot.py

clean:
	rm -rf build
