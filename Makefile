# Slitau build and checks

PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Python environment of the extractor, its tests and the sign-off post commands
VENV := $(CURDIR)/build/venv
PYTHON_PACKAGES := numpy pytest matplotlib cocotb==2.1.0
HOST_PATH := $(subst $(VENV)/bin:,,$(PATH))
export PATH := $(VENV)/bin:$(HOST_PATH)

include rtl/cosim.mk

.PHONY: all typ test check clean venv

all: cosim layout

# whole front end at typical, 2, 10 and 50 pF, single mode
typ: cosim layout venv
	$(SIGNOFF) sim signoff/slitau.toml lock --corner typ --at diff=0 -j 3 --out build/typ
	@for sensor in 2p 10p 50p; do \
		run=$$(ls -d build/typ/spec/lock/typ_csense_$${sensor}_*); \
		echo "== $$sensor: $$run"; \
		$(PYTHON) -m slitau.pulses lock $$run/lock_waves.txt --vdd 1.2 --diff 0 --conversions 10 --max-step 17.3n || exit 1; \
	done

test: venv
	$(PYTHON) -m pytest -q tests

# The package list is kept in the venv, so a changed list or a broken install builds it again.
venv:
	@if [ "$$(cat $(VENV)/packages 2>/dev/null)" != "$(PYTHON_PACKAGES)" ]; then \
		set -e; \
		echo "python venv $(VENV): $(PYTHON_PACKAGES)"; \
		rm -rf $(VENV); \
		PATH="$(HOST_PATH)" python3 -m venv $(VENV); \
		$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PYTHON_PACKAGES); \
		echo "$(PYTHON_PACKAGES)" > $(VENV)/packages; \
	fi

# The configurations run side by side, because each one's short tail leaves cores idle. Each
# log is printed whole once all have ended, with the configuration's exit code and wall time.
# All run at one priority, because a run held back behind another configuration can reach
# signoff's time-out of each ngspice run on a slow machine (doc/notes/check-priority-timeouts.md).
check: cosim layout test
	@rm -rf build/check && mkdir -p build/check
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( begin=$$(date +%s); $(SIGNOFF) run $$config > build/check/$$name.log 2>&1; code=$$?; \
		  echo "$$code $$(( $$(date +%s) - begin ))" > build/check/$$name.status ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/check/$$name.log; \
		read code seconds < build/check/$$name.status || { code=1; seconds=unknown; }; \
		echo "== $$config: exit $$code, $$seconds s wall"; \
		[ "$$code" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build

# Crossings of the supply and temperature ranges (benches/crossings.toml), outside CI
CROSSINGS := slow,slow_high_supply,fast_low_supply,slow_bcs_cold,slow_bcs_hot,fast_wcs_hot,fast_cold
CROSSING_SENSORS := 2p,3.3p,10p,22p,50p
CROSSING_BLOCKS := comp xor exbuf reset ladder_sw ladder
RUN_SOURCE = $$(if [ -z "$$(git status --porcelain)" ]; then echo "commit"; else echo "the working tree on top of commit"; fi) $$(git rev-parse --short HEAD)

.PHONY: crossings corners mc
crossings corners mc: SHELL := /bin/bash
crossings corners mc: .SHELLFLAGS := -o pipefail -c

# Every run is kept and printed, so the table also lists the runs that failed.
crossings: cosim layout venv
	@mkdir -p build/crossings
	@status=0; \
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) \
		-j $(JOBS) --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.txt || status=1; \
	$(SIGNOFF) sim benches/crossings.toml lock --corner $(CROSSINGS) --at diff=0 --at csense=$(CROSSING_SENSORS) \
		-j $(JOBS) --out build/crossings/lock 2>&1 | tee build/crossings/lock.txt || status=1; \
	$(SIGNOFF) sim benches/crossings.toml powerdown --corner $(CROSSINGS) \
		-j $(JOBS) --out build/crossings/powerdown 2>&1 | tee build/crossings/powerdown.txt || status=1; \
	$(PYTHON) -m slitau.crossings --corners $(CROSSINGS) --sensors $(CROSSING_SENSORS) \
		--source "$(RUN_SOURCE), make crossings JOBS=$(JOBS)" \
		build/crossings/blocks.txt build/crossings/lock.txt build/crossings/powerdown.txt \
		> build/crossings/table.md || status=1; \
	cat build/crossings/table.md; \
	exit $$status

# make typ at typ, slow and fast
corners: cosim layout venv
	@status=0; \
	$(SIGNOFF) sim signoff/slitau.toml lock --corner typ,slow,fast --at diff=0 -j $(JOBS) --out build/corners || status=1; \
	for corner in typ slow fast; do \
		for sensor in 2p 10p 50p; do \
			run=$$(ls -d build/corners/spec/lock/$${corner}_csense_$${sensor}_*); \
			vdd=$$(sed -n '/^\.param vdd=/{s/^\.param vdd=//p;q;}' $$run/run.sp); \
			echo "== $$corner, $$sensor: $$run"; \
			$(PYTHON) -m slitau.pulses lock $$run/lock_waves.txt --vdd $$vdd --diff 0 --conversions 10 --max-step 17.3n || status=1; \
		done; \
	done; \
	exit $$status

# offset bench, 30 fixed-seed mismatch samples at typ and slow
# signoff prints the offset row's 3 sigma, the loop each sample's figure.
mc: cosim layout venv
	@status=0; \
	$(SIGNOFF) sim signoff/slitau.toml offset --corner typ,slow --samples 30 -j $(JOBS) --out build/mc || status=1; \
	for run in $$(ls -dv build/mc/spec/offset/*/); do \
		figure=$$(grep -s '^offset_pct = ' $$run/post.log) || { figure="no figure, see $${run}run.log"; status=1; }; \
		echo "$$(basename $$run): $$figure"; \
	done; \
	exit $$status

# Drawn blocks: one Magic script each, layout/CELL.tcl, drawing into build/layout/CELL/
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(wildcard layout/slitau_*.tcl))

.PHONY: layout pex layout-png

# Magic exits 0 even when the script stops on an error, so the last file it writes is checked.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		rm -f build/layout/$$cell/$$cell.gds; \
		echo "magic layout/$$cell.tcl"; \
		SLITAU_LAYOUT_DIR=build/layout/$$cell $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
			layout/$$cell.tcl </dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

pex: layout
	@for config in $(filter-out signoff/slitau.toml,$(CONFIGS)); do \
		$(SIGNOFF) extract $$config || exit 1; \
	done

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py build/layout/slitau_core/slitau_core.gds doc/slitau_core_layout.png

# Behavioural model at typ, slow and fast, its lock trajectories beside the transistor lock
# runs where those exist: make corners, then the last signoff run, then make crossings.
# Each transistor line names its run folder, which may hold an older design.
.PHONY: model
model: layout venv
	$(SIGNOFF) sim signoff/slitau.toml model --corner typ,slow,fast -j 3 --out build/model
	$(PYTHON) -m slitau.model trajectories build/model/spec/model/typ build/model/spec/model/slow \
		build/model/spec/model/fast --lock-runs build/corners/spec/lock \
		--lock-runs build/signoff/slitau/spec/lock --lock-runs build/crossings/lock/spec/lock

# Range logic through the kit's stock OpenROAD flow, outside signoff, with a picture
.PHONY: flow
flow:
	bash flow/run.sh build/flow
	$(KLAYOUT_PYTHON) layout/render_png.py build/flow/results/ihp-sg13g2/slitau_ctrl/base/6_final.gds build/flow/slitau_ctrl_routed.png

# Datasheet from fresh sign-off runs of every configuration
# The run is named before anything is drawn, since the new plots make the tree differ from HEAD.
SIGNOFF_RUN := build/signoff/slitau
ANALOG_CONFIGS := slitau_core slitau_ladders slitau_exbuf

.PHONY: datasheet
datasheet: cosim layout venv
	@mkdir -p build/datasheet doc/plots
	@echo "$(RUN_SOURCE), make datasheet" > build/datasheet/source.txt
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) sim signoff/slitau.toml model coefficients --corner typ,slow,fast -j 6 --out build/datasheet/extra
	$(KLAYOUT_PYTHON) layout/render_png.py build/layout/slitau_core/slitau_core.gds doc/slitau_core_layout.png
	@for cell in slitau_ladders slitau_exbuf; do \
		$(KLAYOUT_PYTHON) layout/render_png.py --size 600 build/layout/$$cell/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; \
	done
	$(KLAYOUT_PYTHON) layout/render_png.py --size 600 \
		$(SIGNOFF_RUN)/spec/flow/typ/results/ihp-sg13g2/slitau_ctrl/base/6_final.gds doc/plots/slitau_ctrl_routed.png
	$(PYTHON) -m slitau.datasheet --run $(SIGNOFF_RUN) --limits signoff/slitau.limits.toml \
		$(foreach config,$(ANALOG_CONFIGS),--analog $(config) build/signoff/$(config)) \
		--template doc/datasheet.in.md --out doc/datasheet.md --plots doc/plots \
		--source "$$(cat build/datasheet/source.txt)" --extra-run build/datasheet/extra \
		--extra-source "the model and coefficients benches at typ, slow and fast (signoff sim) in the same make datasheet run"
