#-------------------------------------------------------------------------------
# Makefile  abb_linear_lna build, simulation and checks
#-------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out signoff/%.limits.toml,$(CONFIGS))
BENCHES := ac rx wake trim

.PHONY: all gmid sim test check sweep hold clean

#===============================================================================
# Build
#===============================================================================
all: gmid

gmid: build/gmid/sg13_lv_nmos_l130n_tt_27c.csv

build/gmid/sg13_lv_nmos_l130n_tt_27c.csv: lna/gmid.py
	$(PYTHON) -m lna.gmid --out build/gmid --plot doc/img/gmid.png

#===============================================================================
# Typical benches
#===============================================================================
sim: all
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/lna.toml $$bench --corner tt || exit 1; \
	done

#===============================================================================
# Checks
#===============================================================================
test:
	$(PYTHON) -m pytest tests -q

check: all test
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

#===============================================================================
# Design records, outside CI
#===============================================================================
sweep:
	TRIM_SWEEP=$(CURDIR)/runs/sweep_tt.csv $(SIGNOFF) sim signoff/lna.toml trim --corner tt --out build/signoff/sweep | tee runs/sweep_tt.log
	$(PYTHON) benches/sweep_plot.py runs/sweep_tt.csv doc/img/iip3_code.png

hold:
	@test -n "$(CODE)" || { echo "make hold CODE=N: the code found at 27 C"; exit 1; }
	TRIM_CODE=0,$(CODE) $(SIGNOFF) sim signoff/lna.toml trim --corner tt --at temp=-40,27,85 --out build/signoff/hold | tee runs/hold_tt.log

clean:
	rm -rf build
