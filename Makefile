# ============================================================================
# Makefile               Main job, tests and sign-off of Suivet
# ============================================================================

PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.requirements

.PHONY: all main test pytest signoff model yield trim-table blocks plots crossings layout layout-plot clean

all: main

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# whole circuit at tt: VREF, supply current and start-up error
main: $(STAMP) layout model
	$(SIGNOFF) sim signoff/suivet.toml powerup --corner tt --samples 0

test: model pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q -rx tests

# every configuration; SIGNOFF OPEN passes, FAIL and ERROR stop the build
signoff: $(STAMP) layout model
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff_run.log 2>&1; code=$$?; \
	  cat build/signoff_run.log; \
	  verdict=$$(tail -n 1 build/signoff_run.log); \
	  echo "== verdict of $$config: $$verdict (exit $$code)"; \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# Verilog-A model, compiled for ngspice
model: build/model/suivet.osdi

build/model/suivet.osdi: model/suivet.va
	@mkdir -p build/model
	openvaf model/suivet.va -o $@

# trim yield over 200 parts a corner on the model, outside CI; the record
# goes to doc/trim_yield.rst
yield: $(STAMP) layout model
	$(PYTHON) tools/trim_yield.py

# simulated table of the trim function, tt schematic
trim-table: $(STAMP)
	$(PYTHON) tools/make_trim_table.py

# every bench once at each crossing, outside CI; figures in build/crossings
CROSSINGS := ss_cold_low ff_hot_low ff_cold_low ss_hot_low ff_cold_high ff_passives_high ss_passives_low

crossings: $(STAMP) layout model
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSINGS); do \
	  echo "== crossing $$corner"; \
	  $(SIGNOFF) sim benches/crossings.toml powerup lowstart psrr noise stability tc brownout slowramp powerup_codes \
	    --corner $$corner --samples 0 --out build/crossings/$$corner \
	    > build/crossings/$$corner.log 2>&1 || { status=1; echo "== $$corner failed"; }; \
	  grep -E "^(powerup|lowstart|psrr|noise|stability|tc|brownout|slowramp|powerup_codes) $$corner:|^row " build/crossings/$$corner.log; \
	done; exit $$status

# README and datasheet curves; the tc runs take some minutes on two cores
plots: $(STAMP) layout model
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/plot_curves.py
	$(PYTHON) tools/plot_datasheet.py

# block testbenches with ideal neighbours, outside sign-off
blocks:
	@mkdir -p build/blocks
	@for bench in bias core buffer vth; do \
	  echo "== benches/blocks/$$bench.sp"; \
	  ngspice -b benches/blocks/$$bench.sp > build/blocks/$$bench.log 2>&1 || exit 1; \
	  grep -E "^[a-z0-9_]+ = " build/blocks/$$bench.log; \
	done

# drawn core, Magic batch run on the kit's device generators
# The script writes build/layout/suivet_core.gds below its working folder,
# so Magic runs in a scratch folder and its GDS replaces the last one only
# when the run succeeds.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@if [ -z "$(PDK_ROOT)" ]; then \
	  echo "make layout: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; \
	  exit 1; \
	fi
	@if [ ! -f "$(MAGICRC)" ]; then \
	  echo "make layout: PDK_ROOT=$(PDK_ROOT) holds no sky130A kit ($(MAGICRC) is missing)" >&2; \
	  exit 1; \
	fi
	@mkdir -p build/layout
	@scratch=$$(mktemp -d build/layout/magic.XXXXXX) && mkdir -p $$scratch/build/layout && \
	if (cd $$scratch && magic -dnull -noconsole -rcfile "$(MAGICRC)" \
	      $(CURDIR)/layout/suivet_core.tcl) > build/layout/suivet_core.log 2>&1 && \
	   [ -s $$scratch/build/layout/suivet_core.gds ]; then \
	  mv -f $$scratch/build/layout/suivet_core.gds build/layout/suivet_core.gds; \
	  rm -rf $$scratch; \
	else \
	  rm -rf $$scratch; tail -n 20 build/layout/suivet_core.log; \
	  echo "make layout: Magic failed; build/layout/suivet_core.gds is left as it was" >&2; \
	  exit 1; \
	fi

# README picture of the drawn core
layout-plot: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py

clean:
	rm -rf build
