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

CORNERS := tt ss_cold ss_hot ff_hot fs_hot

typ: build
	signoff sim signoff/romer.toml channel --corner tt

corners: build
	@for corner in $(CORNERS); do \
	    signoff sim signoff/romer.toml channel --corner $$corner || exit 1; \
	done

mc: build
	signoff sim signoff/romer.toml offset --corner tt

# Each block's shortest bench at the crossings, outside CI; logs in
# build/crossings, one run folder a run, so make -j runs them side by side.
# The channel's staircase and the release from a long reset run at every
# crossing, and the overload bench at the skewed and passive crossings where
# the first sample after an overload is most at risk.
CROSSINGS := ss_cold_low ff_hot_low ss_cold_rc_low ff_hot_rc_high \
             sf_cold_low sf_cold_high sf_hot_low sf_hot_high \
             fs_cold_low fs_cold_high fs_hot_low fs_hot_high \
             sf_hot_high_rc_high sf_cold_low_rc_high fs_cold_low_rc_low
CROSSED   := startup ota ctcore_switch core sh_check shbuf_loop ovd transfer reset
OVERLOAD_CROSSINGS := sf_hot_high_rc_high sf_cold_low_rc_high sf_hot_high sf_cold_low

CROSSING_RUNS := $(foreach bench,$(CROSSED),$(CROSSINGS:%=$(BUILD)/crossings/$(bench).%.log)) \
                 $(OVERLOAD_CROSSINGS:%=$(BUILD)/crossings/overload.%.log)

crossings: build
	@rm -f $(CROSSING_RUNS)
	@$(MAKE) --no-print-directory -k $(CROSSING_RUNS); status=$$?; \
	grep -l -E 'missed|not measured|error' $(CROSSING_RUNS) 2> /dev/null | sed 's/^/check /'; \
	exit $$status

# A failed run keeps its log, renamed, so a later make runs it again
$(BUILD)/crossings/%.log:
	@mkdir -p $(@D)
	@bench=$$(echo $* | cut -d. -f1); corner=$$(echo $* | cut -d. -f2); \
	echo "crossing $$bench $$corner"; \
	signoff sim benches/crossings.toml $$bench --corner $$corner \
	    --out $(BUILD)/signoff/crossings.$$bench.$$corner > $@.part 2>&1 \
	    && mv $@.part $@ || { mv $@.part $@.failed; exit 1; }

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
