# ------------------------------------------------------------------------------
# long.mk  long sweeps, their records, and the datasheet
# ------------------------------------------------------------------------------

LONG_STEPS ?=
SIGNOFF_RUN ?= $(BUILD)/signoff/romer

.PHONY: long long-record datasheet

# ------------------------------------------------------------------------------
# Long sweeps
# ------------------------------------------------------------------------------

# Every step runs even after one fails, and each result goes to doc/long,
# failures too; the target fails at its end if a step failed, missed or was
# not run. LONG_STEPS names some of the steps, for example
# make long LONG_STEPS="transfer_low offset".
long: build
	$(PYTHON) -m romer.long run $(LONG_STEPS)

# The records again from the run folders in build/long, with no simulation
long-record:
	$(PYTHON) -m romer.long record $(LONG_STEPS)

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# From the last full signoff run of signoff/romer.toml and doc/long
datasheet:
	$(PYTHON) -m romer.datasheet $(SIGNOFF_RUN)
