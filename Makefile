# Wiltune build, main job and tests

PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := wt_gm wt_ngm wt_var wt_bank wt_dac wt_buf wt_mute
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/seq/wt_seq_cosim.vvp

.PHONY: all build packages netlist seq-build layout layout-png core extract main main-levels drift inductor-coupling narrow-change iip3 blocks crossings datasheet-runs plots test unit seq seq-cosim seq-synth seqflow signoff lock clean

all: build main

build: packages netlist seq-build layout core extract

# Python packages that the benches and tests import
packages:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore "numpy>=1.26" "pytest>=7"

# Leaf cells from xschem
netlist: $(NETLISTS)

$(NETLISTS) &: $(CELLS:%=xschem/%.sch) $(CELLS:%=xschem/%.sym) scripts/netlist_xschem.sh
	bash scripts/netlist_xschem.sh

# Drawn resonator core and its wiring resistance
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT := build/layout/wt_core.gds build/layout/wt_core_wires.spice

layout: $(LAYOUT)

$(LAYOUT) &: layout/wt_core.tcl layout/add_extblock.py spice/wt_core.spice $(NETLISTS)
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/wt_core.tcl </dev/null >magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	grep -E '^(wt_core|rw_|wire)' build/layout/magic.log
	$(PYTHON_EXE) layout/add_extblock.py build/layout/wt_core.gds
	test -s build/layout/wt_core.gds

# Picture of the drawn core, outside CI
layout-png: build/layout/wt_core.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/wt_core.gds doc/wt_core.png

# Schematic of the drawn core for LVS
core: build/core/wt_core.spice

build/core/wt_core.spice: build/xschem/wt_ngm.spice build/xschem/wt_var.spice build/xschem/wt_bank.spice spice/wt_core.spice
	mkdir -p build/core
	cat $^ > $@

# Extracted core for benches run outside signoff
extract: build/extracted/wt_core.spice

build/extracted/wt_core.spice: $(LAYOUT) build/core/wt_core.spice signoff/wt_core.toml
	signoff extract signoff/wt_core.toml wt_core

# Sequencer for d_cosim
seq-build: $(COSIM)

$(COSIM): rtl/wt_seq.sv rtl/wt_seq_cosim.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -s wt_seq_cosim -o $@ rtl/wt_seq.sv rtl/wt_seq_cosim.sv

# Trimmed filter at one corner
main: build
	WILTUNE_CORNER=$(CORNER) $(PYTHON) benches/trim.py

# Main transient at two tone levels and phases, outside CI
main-levels: build
	WILTUNE_CORNER=$(CORNER) $(PYTHON) benches/main_levels.py

# Gain, width and ripple after a tt trim with the reference and temperature moved, outside CI (doc/drift.md)
drift: build
	$(PYTHON) benches/drift.py

# Trimmed width and gain against the inductors' mutual coupling, outside CI (doc/inductor_coupling.md)
inductor-coupling: build
	$(PYTHON) benches/inductor_coupling.py

# Band edges and the wrong-order channel change in the 40 MHz range at every corner, outside CI
narrow-change: build
	mkdir -p build/narrow_change
	for corner in tt ss_cold ff_hot; do \
	    WILTUNE_CORNER=$$corner $(PYTHON) benches/channel.py narrow > build/narrow_change/$$corner.log || exit 1; \
	    echo "$$corner"; cat build/narrow_change/$$corner.log; \
	done

# Two-tone IIP3 of the extracted core beside the model's, outside CI (doc/iip3.md)
iip3: build
	WILTUNE_CORNER=$(CORNER) $(PYTHON) benches/iip3.py

# Tank loading by the transconductor and the follower, outside CI
blocks: build
	$(PYTHON) benches/blocks.py

# Each bench once at the crossings of the ranges, outside CI
crossings: build
	$(PYTHON) benches/crossings.py

# Datasheet runs on the extracted core and their plots, outside CI
datasheet-runs: build
	$(PYTHON) scripts/datasheet_runs.py

plots:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore "matplotlib>=3.7"
	$(PYTHON) scripts/plot_datasheet.py

# Product-code tests, sequencer test and the sign-off
test: build unit seq seq-synth signoff

unit: packages
	$(PYTHON) -m pytest -q tests

seq:
	bash tests/seq/bench.sh --check

seq-cosim: $(COSIM)
	sed 's|$$ROOT/build/seq/wt_seq_cosim.vvp|wt_seq_io.vvp|' spice/wt_seq_io.spice > build/seq/wt_seq_io.spice
	cd build/seq && ngspice -b ../../tests/cases/seq_cosim.sp

seq-synth:
	yosys -q -p 'read_slang rtl/wt_seq.sv; synth -top wt_seq; stat; select -assert-none t:$$_DLATCH*'

# Sequencer through the stock OpenROAD flow, outside CI
seqflow:
	bash flow/seqflow.sh

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "pending rows:"; cat signoff/pending
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(PYTHON) scripts/cpu_step.py signoff-$$(basename $$config .toml) signoff run $$config || exit 1; \
	done

lock:
	signoff lock

clean:
	rm -rf build
