# ------------------------------------------------------------------------------
# Makefile  build, simulate and sign off romer-sense
# ------------------------------------------------------------------------------

SHELL   := bash
PYTHON  ?= python3
BUILD   := build
CELLS   := bias ota_fd ctcore ctdrv shbuf shsw ovd
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEM  := xschem --rcfile xschem/xschemrc -n -s -q -x \
           --tcl 'set top_is_subckt 1; set undo_type memory'

NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlist build typ corners mc crossings logic pytest test

all: build

include mk/seq.mk
include mk/layout.mk
include mk/model.mk
include mk/long.mk

# ------------------------------------------------------------------------------
# Leaf cells
# ------------------------------------------------------------------------------

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

build: netlist seq draw

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

CORNERS := tt ss_cold ss_hot ff_hot

typ: build
	signoff sim signoff/romer.toml channel --corner tt

corners: build
	@for corner in $(CORNERS); do \
	    signoff sim signoff/romer.toml channel --corner $$corner || exit 1; \
	done

mc: build
	signoff sim signoff/romer.toml offset --corner tt

# Each block's shortest bench at the crossings, outside CI; logs in build/crossings
CROSSINGS := ss_cold_low ff_hot_low ss_cold_rc_low ff_hot_rc_high
CROSSED   := startup ota ctcore_switch core sh_check shbuf_loop ovd transfer

crossings: build
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in $(CROSSED); do \
	    for corner in $(CROSSINGS); do \
	        echo "crossing $$bench $$corner"; \
	        signoff sim benches/crossings.toml $$bench --corner $$corner \
	            --out $(BUILD)/signoff/crossings.$$bench.$$corner \
	            > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    done; \
	done; \
	exit $$status

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic: seq
	bash tb/run.sh
	bash flow/run.sh

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest:
	$(PYTHON) -m pytest -q tests

test: build pytest
	@for config in $(SIGNOFF); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
