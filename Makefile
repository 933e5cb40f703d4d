# wimclockring

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/wimclockring.toml
CORE_CONFIG := signoff/ring_core.toml
MAGIC_CONFIG := layout/ring_core_magic.toml
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK_BENCHES := bias_mirror_tb control_converter_tb ring_core_tb clock_buffer_tb wake_sequencer_tb bias_noise
LAYOUT := build/layout/ring_core.gds
# Magic's netlist of the drawn core with its parallel fingers as one device each (m), which
# the signoff configurations simulate
MERGED := build/extracted/ring_core_merged.spice

.PHONY: all setup sequencer tables test blocks run plots check clean layout rules logic flow model curves terms window iref

all: sequencer

setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# sequencer netlist from RTL
sequencer: spice/wake_sequencer.spice

spice/wake_sequencer.spice: rtl/wake_sequencer.sv scripts/synth_sequencer.ys scripts/write_sequencer_netlist.py
	mkdir -p build/sequencer
	ln -sf $(LIBERTY) build/sequencer/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/sequencer/synth.log -s scripts/synth_sequencer.ys
	$(PYTHON) scripts/write_sequencer_netlist.py build/sequencer/wake_sequencer.v $@

tables: setup
	$(PYTHON) python/wimclockring/tables.py --out build/tables

test: setup
	PYTHONPATH=python $(PYTHON) -m pytest -v tests

# each block on its own bench at tt
blocks: setup sequencer $(LAYOUT) $(MERGED)
	for bench in $(BLOCK_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

# the whole macro waking at tt, at the earliest reference phase
run: setup sequencer $(LAYOUT) $(MERGED)
	@echo "make run: simulating wimclockring (ring core as extracted) waking at tt, enable 18 ns after a clk_ref edge"
	@echo "make run: one ngspice run of about 7 minutes on one core, printing settle_ns, ready_ns,"
	@echo "make run: ready_margin_ns, clock_ghz, clock_swing_pct and bias_settle_ns when it ends"
	$(SIGNOFF) sim $(CONFIG) wake --corner tt --samples 0 --at enable_delay_ns=18

# sequencer logic bench on the RTL and the gate netlist
logic:
	$(PYTHON) benches/logic.py

# the sequencer through the stock OpenROAD flow, with DRC and slacks at slow and fast
flow:
	$(PYTHON) benches/flow.py

# supply pushing split into its terms at the five corners, for the design notes
terms: setup $(LAYOUT) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) pushing_terms --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/terms

# the ring's frequency and stage gain against the loads' Vsg at the corners that bound the
# top of the range, for the design notes (about 26 minutes a corner on one core)
window: setup $(LAYOUT) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) gain_speed --corner ss_cold,ss_hot,ff_hot --samples 0 -j 3 --out build/window

# tune at iref 90 and 110 uA, at tt and at the worst corner of each tuning end (ff_hot for
# tuning_low, ss_cold for tuning_high), for the datasheet's iref tolerance; outside CI, six
# tune runs of about 5 CPU minutes each. signoff sim exits 1 where a row misses (tuning_high
# at ss_cold misses at 100 uA too), so the table is printed whatever its verdict, and a run
# that gave no figure shows as a missing value there.
IREF_CORNERS := tt,ff_hot,ss_cold

iref: setup $(LAYOUT) $(MERGED)
	-$(SIGNOFF) sim $(CONFIG) tune --corner $(IREF_CORNERS) --samples 0 --at iref_ua=90,110 -j 2 --out build/iref
	cat build/iref/spec/table.md

# ring model parameters from block runs, and the model against the ring, at tt
model: setup $(LAYOUT) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# ring core layout from its size table, checked against the netlists, with the kit's PCells
# written by KLayout's Python ($PYTHON_EXE)
layout: $(LAYOUT) $(MERGED)

$(LAYOUT): layout/ring_core.py layout/pcells.py spice/ring_core.spice spice/delay_cell.spice | setup
	$(PYTHON) layout/ring_core.py --netlist spice/ring_core.spice --output $@ --cells build/layout/pcells

$(MERGED): $(LAYOUT) scripts/merge_fingers.py
	$(SIGNOFF) extract $(MAGIC_CONFIG) ring_core --to build/extracted/magic
	$(PYTHON) scripts/merge_fingers.py build/extracted/magic/ring_core.spice $@

# own measurement of LU.b and the wide-metal spacing, failing on any violation
rules: $(LAYOUT)
	$(PYTHON) layout/check_rules.py $(LAYOUT) ring_core --strict

# datasheet curves at the five corners, two runs at a time
# signoff sim exits 1 because pushing misses its rows, so make goes on, and plot_curves
# refuses any pushing run that stopped early
CURVE_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot

curves: setup $(LAYOUT) $(MERGED)
	$(SIGNOFF) sim $(CONFIG) tuning_curve --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/curves/tuning_curve
	-$(SIGNOFF) sim $(CONFIG) pushing --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/curves/pushing
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_curves.py --tuning build/curves/tuning_curve --pushing build/curves/pushing

# document plots from the tables, the tt wake run, the curves and the model runs of the last
# signoff run (make check)
WAKE_DATA := build/signoff/wimclockring.sim.wake/spec/wake/tt_enable_delay_ns_18.0/wake.txt
MODEL_RUNS := build/signoff/wimclockring

plots: tables run curves $(LAYOUT)
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plot_results.py --tables build/tables --wake $(WAKE_DATA)
	$(PYTHON) scripts/plot_model.py --model $(MODEL_RUNS) --tuning build/curves/tuning_curve
	klayout -zz -r scripts/plot_layout.py -rd gds=$(LAYOUT) -rd png=doc/ring_core_layout.png

# what CI runs
check: setup
	$(MAKE) --always-make sequencer
	git diff --exit-code spice/wake_sequencer.spice
	$(MAKE) --always-make layout
	$(MAKE) rules
	PYTHONPATH=python $(PYTHON) -m pytest -v tests
	$(SIGNOFF) validate $(CORE_CONFIG)
	$(SIGNOFF) validate $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)
	@echo "pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
