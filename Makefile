# Slitau build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/cosim.mk

.PHONY: all typ test check clean

all: cosim

# whole front end at typical, 2, 10 and 50 pF, single mode
typ: cosim
	$(SIGNOFF) sim signoff/slitau.toml lock --corner typ --at diff=0 -j 3 --out build/typ
	@for sensor in 2p 10p 50p; do \
		run=$$(ls -d build/typ/spec/lock/typ_csense_$${sensor}_*); \
		echo "== $$sensor: $$run"; \
		$(PYTHON) -m slitau.pulses lock $$run/lock_waves.txt --vdd 1.2 --diff 0 --conversions 10 || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: cosim test
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

clean:
	rm -rf build
