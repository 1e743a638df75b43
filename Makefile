# sicfwd

SHELL := /bin/bash
PYTHON_VENV := .venv/bin/python
CORNER ?= tt
BENCH ?= zin
LOGIC_LINK ?= tests/cases/link_tt_long.json
JOBS ?= 4
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

# Keep numpy's BLAS on one thread in every bench, because each bench has a core of its own
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp

.PHONY: all lane lane-short test pytest signoff pending channel bench corners grid model logic extract layout layout-plot flow clean

all: lane

$(PYTHON_VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# TIA extraction, with its parallel fingers merged so the lane simulates 14 devices, not 207
extract:
	$(MAKE) layout
	signoff extract signoff/tia.toml tia
	python3 layout/merge.py build/extracted/tia.spice build/extracted/tia_merged.spice

# Main job: long route at the typical corner, with its eye plot
lane: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.lane --route long --corner tt --plot doc/plots/eye_long_tt.png

lane-short: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.lane --route short --corner tt

# Tests, then every signoff configuration, then the open items
test: pytest signoff pending

pytest: $(PYTHON_VENV)
	$(PYTHON_VENV) -m pytest -v tests

# CPU time: the whole run, each command bench by its own log, and each deck run's wall time
# Every configuration runs even when an earlier one fails, so that each verdict is printed.
signoff: $(PYTHON_VENV)
	$(MAKE) extract
	@failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config"; \
		TIMEFORMAT="CPU time of signoff run $$config: %U s user, %S s system, %R s wall"; \
		time signoff run $$config || failed=1; \
		for log in build/signoff/$$name/spec/*/*/command.log; do \
			if [ -f "$$log" ]; then echo "$$log: $$(grep -h 'CPU seconds' $$log | tr '\n' ' ')"; fi; \
		done; \
		for deck in build/signoff/$$name/spec/*/*/run.sp; do \
			log=$${deck%run.sp}run.log; \
			if [ -f "$$log" ]; then echo "$$deck: $$(( $$(stat -c %Y $$log) - $$(stat -c %Y $$deck) )) s wall on one ngspice thread"; fi; \
		done; \
	done; \
	exit $$failed

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Route models from their cross-sections
channel: $(PYTHON_VENV)
	$(PYTHON_VENV) -m sicfwd.channel
	$(PYTHON_VENV) -m sicfwd.channel --plot doc/plots/channel_loss.png

# One bench deck at one corner, outside signoff
bench: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.kit benches/$(BENCH).sp --corner $(CORNER)

# Skewed and crossed corners, outside CI, recorded in doc/corners.rst
corners: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.corners --jobs $(JOBS)

# Receiver input impedance and operating point at every process, supply, temperature and passives corner, outside CI
grid: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.grid --jobs $(JOBS)

# Link model at one corner: its link file for the logic bench and its bathtub
model: $(PYTHON_VENV) extract
	$(PYTHON_VENV) -m sicfwd.model --route long --corner $(CORNER) --write tests/cases/link_$(CORNER)_long.json
	$(PYTHON_VENV) -m sicfwd.bathtub tests/cases/link_$(CORNER)_long.json --plot doc/plots/bathtub_long_$(CORNER).png

# Logic: the two-die bench and reset test, then one training trace on the typical link
logic: $(PYTHON_VENV)
	$(PYTHON_VENV) -m sicfwd.logic_bench --jobs 4
	$(PYTHON_VENV) -m sicfwd.train $(LOGIC_LINK) --route long --plot doc/plots/training_trace.png

# TIA layout from the kit's device generators, and its plot
# Magic stops at a script error without writing the GDS, so the old one is removed first.
layout:
	rm -f build/layout/tia.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tia.tcl < /dev/null
	test -s build/layout/tia.gds

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/tia.gds doc/plots/tia_layout.png

# Logic through the stock ORFS flow on sky130hd, then its figures (about an hour on 3 cores, outside CI)
flow: $(PYTHON_VENV)
	flow/run.sh
	$(PYTHON_VENV) -m sicfwd.flow_report

clean:
	rm -rf build
