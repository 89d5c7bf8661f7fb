# Controller builds

ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
BUILD := $(ROOT)/build/ctrl

.PHONY: all cosim test clean

all: cosim

# compiled design for d_cosim (simulation="ivlng")
cosim: $(BUILD)/melora_ctrl.vvp

$(BUILD)/melora_ctrl.vvp: $(ROOT)/rtl/melora_ctrl.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -o $@ $<

test:
	$(ROOT)/tests/ctrl/run.sh

clean:
	rm -rf $(BUILD)
