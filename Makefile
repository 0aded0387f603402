# ============================================================================
# Makefile               Main job, tests and sign-off of Suivet
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
STAMP   := build/.requirements

.PHONY: all main test pytest signoff trim-table blocks plots clean

all: main

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# whole circuit at tt: VREF, supply current and start-up error
main: $(STAMP)
	$(SIGNOFF) sim signoff/suivet.toml powerup --corner tt --samples 0

test: pytest signoff

pytest: $(STAMP)
	$(PYTHON) -m pytest -q -rx tests

# every configuration; SIGNOFF OPEN passes, FAIL and ERROR stop the build
signoff: $(STAMP)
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

# simulated table of the trim function, tt schematic
trim-table: $(STAMP)
	$(PYTHON) tools/make_trim_table.py

# README curves, tt schematic
plots: $(STAMP)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) tools/plot_curves.py

# block testbenches with ideal neighbours, outside sign-off
blocks:
	@mkdir -p build/blocks
	@for bench in bias core buffer vth; do \
	  echo "== benches/blocks/$$bench.sp"; \
	  ngspice -b benches/blocks/$$bench.sp > build/blocks/$$bench.log 2>&1 || exit 1; \
	  grep -E "^[a-z0-9_]+ = " build/blocks/$$bench.log; \
	done

clean:
	rm -rf build
