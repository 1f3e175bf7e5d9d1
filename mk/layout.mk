# ------------------------------------------------------------------------------
# layout.mk  draw, check and extract the charge-transfer core
# ------------------------------------------------------------------------------

LAYOUT  := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PLOT    := $(or $(PYTHON_EXE),python3)

.PHONY: draw layout post layout-png

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

# Magic exits 0 when its script stops on an error, so the old GDS goes first
# and the log must end with the script's last line.
draw:
	@mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/ctcore.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ctcore.tcl < /dev/null > $(LAYOUT)/ctcore.log 2>&1
	@grep -q '^ctcore: wrote' $(LAYOUT)/ctcore.log || { tail -20 $(LAYOUT)/ctcore.log; echo "magic drew no core"; exit 1; }

layout-png: draw
	$(PLOT) layout/plot.py $(LAYOUT)/ctcore.gds doc/ctcore_layout.png

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

layout: draw netlist
	signoff run signoff/ctcore.toml --only drc,lvs

# The core bench on the extraction at every corner. A missed row fails.
post: layout
	signoff extract signoff/ctcore.toml ctcore
	@set -o pipefail; for corner in $(CORNERS); do \
	    signoff sim signoff/ctcore.toml core --corner $$corner | tee $(LAYOUT)/core_$$corner.log || exit 1; \
	    ! grep -q -E 'missed|not measured' $(LAYOUT)/core_$$corner.log || exit 1; \
	done
