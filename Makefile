# ------------------------------------------------------------------
# Makefile   plaquant build, sign-off and tests
# ------------------------------------------------------------------

SHELL      := bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
CELLS      := ladder comparator encoder out_latch clkgen
BUILD      := build
XSCHEM_OUT := $(BUILD)/xschem
NETLISTS   := $(CELLS:%=$(XSCHEM_OUT)/%.spice)
SCH        := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS_JOBS ?= 2
# signoff's workers: one a core, at most eight. Eight ngspice runs at once on an 8-core machine took 1.29 times
# the CPU time of one alone (eight copies of one ramp deck, 2026-12-24), four 1.06 times; but on 2026-12-25 the
# same benches ran twice as slowly as on 2026-12-24, and with four workers CI would not end within 120 minutes.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 8 ? n : 8 )))

# xschem needs a writable ~/.xschem; with an empty HOME some runs exit 1 and write no netlist.
XSCHEM_HOME := $(abspath $(BUILD)/home)
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
               --tcl 'set undo_type memory; set top_is_subckt 1'

LAYOUT_OUT := $(BUILD)/layout
PYTHON_EXE ?= python3
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists schematics layout plots datasheet-plots check test demo clean pending crossings flow trim-macro kick
.DELETE_ON_ERROR:

all: netlists layout

netlists: $(NETLISTS) $(BUILD)/mim.ok

$(XSCHEM_OUT)/%.spice: xschem/%.sch $(SCH) plaquant/netlist.py
	@mkdir -p $(XSCHEM_OUT) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	$(XSCHEM) -o $(XSCHEM_OUT) $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@if grep -q "IS MISSING" $@; then grep "IS MISSING" $@; echo "xschem could not find a symbol of $*"; rm -f $@; exit 1; fi
	$(PYTHON) -m plaquant.netlist params xschem/$*.sym $@

# The ladder's and encoder's schematics are written by their scripts in xschem/gen/ (tests/test_schematics.py
# checks that the committed files are what the scripts write); the comparator is edited as a schematic.
schematics:
	$(PYTHON) xschem/gen/gen_ladder.py
	$(PYTHON) xschem/gen/gen_encoder.py

# The encoder's layout. Magic goes on after a failed script and exits 0 at the end of its input, so the
# log is read: the script's last line must be there and no error before it.
layout: $(LAYOUT_OUT)/encoder.gds

$(LAYOUT_OUT)/encoder.gds: layout/encoder.tcl
	@mkdir -p $(LAYOUT_OUT)
	@rm -f $@
	LAYOUT_OUT=$(LAYOUT_OUT) $(MAGIC) layout/encoder.tcl < /dev/null > $(LAYOUT_OUT)/encoder.log 2>&1
	@if grep -qi "error" $(LAYOUT_OUT)/encoder.log || ! grep -q "^encoder.tcl: wrote" $(LAYOUT_OUT)/encoder.log; then \
	  grep -i -B2 "error" $(LAYOUT_OUT)/encoder.log; echo "Magic did not finish layout/encoder.tcl"; rm -f $@; exit 1; fi
	@grep "^encoder.tcl: wrote" $(LAYOUT_OUT)/encoder.log

# KLayout's Python ($PYTHON_EXE) renders the plot.
plots: doc/encoder_layout.png

doc/encoder_layout.png: $(LAYOUT_OUT)/encoder.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< encoder $@

# The datasheet's curves (doc/linearity.png, model_spectrum.png, transfer.png, encoder_clocks.png), drawn from
# the runs of `make check` or of signoff sim --out RUNS; the datasheet names the run that made them.
RUNS ?= $(BUILD)/signoff/plaquant
datasheet-plots:
	$(PYTHON) -m plaquant.plots $(RUNS) doc

# Every MIM of the build must be drawable (the second review's case R2-1: no bank unit under the kit's 2 um x 2 um),
# and every res_high_po one of the kit's five widths (the fourth review's case R4-5).
$(BUILD)/mim.ok: $(NETLISTS) $(wildcard netlist/*.spice) plaquant/netlist.py
	$(PYTHON) -m plaquant.netlist mim $(NETLISTS) $(wildcard netlist/*.spice)
	@touch $@

check: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "=== signoff run -j $(SIGNOFF_JOBS) $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	  echo "=== $$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done; \
	echo "=== cost of each bench, from its run folders"; \
	$(PYTHON) -m plaquant.costs --total $(BUILD)/costs_total.txt $(CONFIGS:signoff/%.toml=$(BUILD)/signoff/%) || status=1; \
	echo "=== offset before trim: mean and sigma of each comparator over its samples (mV)"; \
	$(PYTHON) -m plaquant.spread $(BUILD)/signoff/plaquant/spec/trim || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "=== pytest"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

demo: netlists layout
	signoff sim signoff/plaquant.toml sine --corner tt --out $(BUILD)/demo/signoff
	$(PYTHON) -m plaquant.demo $(BUILD)/demo/signoff

# Each block's shortest bench once at each crossing of crossings/crossings.toml (about 35 CPU-minutes); the
# table is written from the runs' values even when a row is missed, and the target then fails.
crossings: netlists layout
	$(PYTHON) -m plaquant.crossings all --jobs $(CROSSINGS_JOBS)

# The comparators' kick at the vin pin at each corner, for the datasheet's input section; outside CI (no row).
kick: netlists layout
	signoff sim -j 3 signoff/plaquant.toml kick --corner slow,tt,fast --out $(BUILD)/kick

# The stock OpenROAD flow on trim_search; everything it writes goes under build/flow.
flow:
	flow/run.sh

# The whole macro trimmed through its pins at slow and fast, two runs at a time; CI runs it at typical alone.
trim-macro: netlists layout
	signoff sim -j 2 signoff/plaquant.toml trim_macro --corner slow,fast --out $(BUILD)/trim_macro

clean:
	rm -rf $(BUILD)
