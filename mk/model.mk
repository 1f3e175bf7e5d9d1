# ------------------------------------------------------------------------------
# model.mk  channel model builds and lint
# ------------------------------------------------------------------------------

BUILD ?= build
MODEL := $(BUILD)/model

.PHONY: model

model: $(MODEL)/static_tb.vvp $(MODEL)/tone_tb.vvp
	verilator --lint-only -Wall model/romer.sv

$(MODEL)/%_tb.vvp: model/%_tb.sv model/channel.sv model/romer.sv rtl/seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -o $@ rtl/seq.sv model/romer.sv model/channel.sv $<
