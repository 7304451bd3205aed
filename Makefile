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

.PHONY: all cells logic setup test plant loop loop-transistor inj-spur inj-spur-ci model-bench sweep plots clean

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

# ---- corner characterisation ----------------------------------------------------
# The osc and inj benches at tt, slow and fast, side by side (about an hour on
# 8 cores; the inj bench's turn runs of both strengths, about 27 CPU minutes
# each, beside Adler's runs and the step run), collected into tests/cases/plant: the
# loop bench's characterisation (refused by it once the cells change) and the
# logic bench's plant runs; then model/params_*.json.
# The inj bench's characterisation mode (run.py inj: Adler's runs beside the
# step run, characterisation.json), from a copy of the configuration
plant: setup all
	rm -rf build/plant
	mkdir -p build/plant
	sed 's#^command = "python3 benches/loop/run.py step"#command = "python3 benches/loop/run.py inj"#' \
	    signoff/nevquad.toml > build/plant/nevquad_plant.toml
	grep -q '^command = "python3 benches/loop/run.py inj"' build/plant/nevquad_plant.toml
	for corner in tt slow fast; do \
	    for bench in osc inj; do \
	        signoff sim build/plant/nevquad_plant.toml $$bench --corner $$corner \
	            --out build/plant/$$corner/$$bench > build/plant.$$corner.$$bench.log 2>&1 && \
	            echo "plant: $$bench at $$corner done" & \
	    done; \
	done; wait
	$(PYTHON) -m model.plant_collect build/plant --label "make plant run"
	$(PYTHON) -m model.plant_params

# ---- main job: the typical closed loop ----------------------------------------
# The transistor run and the settling run on the committed characterisation,
# as the loop bench runs them in CI (about 40 minutes at tt on 2 cores)
loop: setup all
	$(PYTHON) benches/loop/run.py loop

# Transistor decks of the loop alone, on the committed characterisation:
# about 40 CPU minutes at tt
loop-transistor: setup all
	$(PYTHON) benches/loop/run.py transistor

# Spur, weak f_L and turn phases on transistors: about 2 CPU hours a corner
# (spur search, step, tracked code and both sides; measured at tt)
inj-spur: setup all
	$(PYTHON) benches/inj/run.py

# The inj bench with the spur chain beside the fits (benches/inj/ci.py), at
# one corner, on the committed characterisation: about 70 minutes wall
inj-spur-ci: setup all
	mkdir -p build/spur
	sed 's#^command = "python3 benches/loop/run.py step"#command = "python3 benches/inj/ci.py"#' \
	    signoff/nevquad.toml > build/spur/nevquad_spur.toml
	grep -q '^command = "python3 benches/inj/ci.py"' build/spur/nevquad_spur.toml
	signoff sim build/spur/nevquad_spur.toml inj --corner $(CORNER) --out build/spur/$(CORNER)

# Model bench at one corner (CORNER=tt|slow|fast), as in CI
CORNER ?= tt
model-bench: setup all
	signoff sim signoff/nevquad.toml model --corner $(CORNER) --out build/model/$(CORNER)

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
