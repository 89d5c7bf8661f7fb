# Controller builds

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/ctrl

.PHONY: all cosim test clean

all: cosim

# compiled designs for d_cosim (simulation="ivlng")
cosim: $(BUILD)/melora_ctrl.vvp $(BUILD)/melora_ctrl_first_wake.vvp

# Most decks start from the settled sleep state, so they skip the first-wake count. The
# first_wake deck starts from the settled end of the first-wake period, whose state does not
# depend on the count's length, and runs the controller's sequence from a count of 4 clocks.
$(BUILD)/melora_ctrl.vvp: COUNT = 0
$(BUILD)/melora_ctrl_first_wake.vvp: COUNT = 4
$(BUILD)/melora_ctrl.vvp $(BUILD)/melora_ctrl_first_wake.vvp: $(ROOT)/rtl/melora_ctrl.sv $(ROOT)/rtl/Makefile
	mkdir -p $(BUILD)
	iverilog -g2012 -P melora_ctrl.FIRST_WAKE_CYCLES=$(COUNT) -o $@ $<

test:
	$(ROOT)/tests/ctrl/run.sh

clean:
	rm -rf $(BUILD)
