# Gabilo build and checks

SHELL := /bin/bash
BLOCKS := bias ring_core out_buffer pulse_gen divider tdc dac
PYTHON := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
OSDI := $(patsubst model/%.va,build/osdi/%.osdi,$(wildcard model/*.va))

.PHONY: all setup netlists osdi ctrl layout layout-plot venv test check loop logic pending clean noise-plot tg-sweep
.DELETE_ON_ERROR:

all: netlists osdi ctrl layout

setup: venv all

# Python environment
venv: build/venv/.done
build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy pytest matplotlib
	touch $@

# Schematics to subcircuits
netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $< > build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	@if grep -qi 'error' build/xschem/$*.log; then cat build/xschem/$*.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -qi '^\.subckt $* ' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }
	@grep -qi '^\.ends' $@ || { echo "$@ has no .ends"; rm -f $@; exit 1; }

# Verilog-A models
osdi: $(OSDI)
build/osdi/%.osdi: model/%.va
	@mkdir -p build/osdi
	openvaf -o $@ $<

# Ring core layout from Magic's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ring_core.gds
build/layout/ring_core.gds: layout/ring_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ring_core.tcl > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@if grep -q 'Error parsing' build/layout/magic.log; then tail -20 build/layout/magic.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Picture of the ring core layout
layout-plot: build/layout/ring_core.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ring_core.gds doc/plots/ring_core_layout.png

# Logic for co-simulation
ctrl: build/ctrl.vvp
build/ctrl.vvp: rtl/ctrl_cosim.sv rtl/ctrl.sv
	iverilog -g2012 -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

# Own measurement code and logic tests
test: setup
	$(PYTHON) -m pytest -q tests

# Whole-loop lock at the typical corner, with the bench's progress shown while it runs
LOOP_OUT := build/signoff/loop
loop: setup
	signoff sim signoff/gabilo.toml loop --corner tt --out $(LOOP_OUT) & run=$$!; \
	  tail --pid=$$run -n +1 -F $(LOOP_OUT)/spec/loop/tt/progress.log 2>/dev/null; wait $$run

# The model's T_g sweep with the GRO scramble at every corner, outside CI
tg-sweep: setup
	for corner in tt ss_hot ff_cold; do signoff sim signoff/gabilo.toml tg_sweep --corner $$corner || exit 1; done

# Logic bench and reset test around the behavioural analog blocks
logic: setup
	$(PYTHON) -m gabilo.logic
# Phase noise by source at tt, drawn from the noise bench's folder of a signoff run
NOISE_RUN ?= build/signoff/gabilo/spec/noise/tt
noise-plot:
	$(PYTHON) -m gabilo.noise_plot $(NOISE_RUN)/noise/noise_spectra.txt doc/plots/phase_noise_tt.png

# Corner header for runs outside signoff, cut from the deck of a short signoff run at tt
build/dev/header_tt.spice:
	signoff sim signoff/gabilo.toml pulse_gen --corner tt --out build/signoff/header-tt > /dev/null
	@mkdir -p build/dev
	sed '/^\.include cells\.spice/,$$d' build/signoff/header-tt/spec/pulse_gen/tt/run.sp > $@
	@grep -q '^\.param vdd=' $@ || { echo "$@ has no supply parameter"; rm -f $@; exit 1; }

# Everything that CI runs: every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The drawn blocks' configurations run beside gabilo.toml, whose loop benches set the length of the run
check: test
	@mkdir -p build/check
	status=0; pids=""; \
	for config in $(filter-out signoff/gabilo.toml,$(CONFIGS)); do \
	  signoff run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	signoff run signoff/gabilo.toml || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(filter-out signoff/gabilo.toml,$(CONFIGS)); do cat build/check/$$(basename $$config .toml).log; done; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/netlist build/osdi build/ctrl.vvp build/signoff build/xschem build/layout
