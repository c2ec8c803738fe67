# plaquant: 4-bit 100 MS/s flash ADC hard macro on SKY130.
#   make netlists   leaf netlists from xschem into build/xschem, then the MIM size check
#   make schematics rewrite the generated schematics (ladder, encoder) from xschem/gen/
#   make demo       the whole macro converting a sine at typical: codes, SNDR, power, build/demo/sine.png
#   make check      what CI runs: build from source, signoff run on each configuration, pending list, pytest
#   make test       pytest alone

SHELL      := bash
PYTHON     ?= python3
PDK_ROOT   ?= /opt/pdk
CELLS      := ladder comparator encoder out_latch clkgen
BUILD      := build
XSCHEM_OUT := $(BUILD)/xschem
NETLISTS   := $(CELLS:%=$(XSCHEM_OUT)/%.spice)
SCH        := $(wildcard xschem/*.sch xschem/*.sym)
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# xschem needs a writable ~/.xschem; with an empty HOME some runs exit 1 and write no netlist.
XSCHEM_HOME := $(abspath $(BUILD)/home)
XSCHEM      := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
               --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists schematics check test demo clean pending
.DELETE_ON_ERROR:

all: netlists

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

# Every MIM of the build must be drawable (the second review's case R2-1: no bank unit under the kit's 2 um x 2 um).
$(BUILD)/mim.ok: $(NETLISTS) $(wildcard netlist/*.spice) plaquant/netlist.py
	$(PYTHON) -m plaquant.netlist mim $(NETLISTS) $(wildcard netlist/*.spice)
	@touch $@

check: netlists
	@status=0; for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  echo "=== signoff run $$config"; \
	  signoff run $$config || status=1; \
	  echo "=== $$config: $$(( $$(date +%s) - start )) s elapsed"; \
	done; \
	$(MAKE) --no-print-directory pending; \
	echo "=== pytest"; \
	$(PYTHON) -m pytest -q tests || status=1; \
	exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

demo: netlists
	signoff sim signoff/plaquant.toml sine --corner tt --out $(BUILD)/demo/signoff
	$(PYTHON) -m plaquant.demo $(BUILD)/demo/signoff

clean:
	rm -rf $(BUILD)
