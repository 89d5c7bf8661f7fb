# Controller builds

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/ctrl

.PHONY: all cosim test clean

all: cosim

# compiled design for d_cosim (simulation="ivlng")
cosim: $(BUILD)/melora_ctrl.vvp

# The decks start from the settled sleep state, so they skip the first-wake count.
$(BUILD)/melora_ctrl.vvp: $(ROOT)/rtl/melora_ctrl.sv $(ROOT)/rtl/Makefile
	mkdir -p $(BUILD)
	iverilog -g2012 -P melora_ctrl.FIRST_WAKE_CYCLES=0 -o $@ $<

test:
	$(ROOT)/tests/ctrl/run.sh

clean:
	rm -rf $(BUILD)
