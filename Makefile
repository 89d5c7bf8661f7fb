# Melora build and verification

CONFIG := signoff/melora.toml
CORE_CONFIG := signoff/mixer_core.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORNER ?= tt
PYTHON ?= python3

.PHONY: all ctrl layout layout-png system bench detector-sweep comparator-offset crossings mismatch-transfer model-records unit ctrl-test signoff pending test clean

all: ctrl layout

# controller compiled for d_cosim
ctrl:
	$(MAKE) -C rtl cosim

# main job: the whole circuit at one corner
system: ctrl layout
	signoff sim $(CONFIG) system --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=transfer CORNER=ss_hot
bench: ctrl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# detector check at the four corners, one after another, results kept in build/
DETECTOR_CORNERS := tt ss_cold ss_hot ff_hot
detector-sweep:
	@mkdir -p build
	@rm -f build/detector_sweep.txt
	@for corner in $(DETECTOR_CORNERS); do \
	    echo "== detector_check_block $$corner" | tee -a build/detector_sweep.txt; \
	    signoff sim -j 1 $(CONFIG) detector_check_block --corner $$corner --out build/signoff/det \
	        > build/detector_sweep.log 2>&1; status=$$?; \
	    cat build/detector_sweep.log | tee -a build/detector_sweep.txt; \
	    grep -E '^level|^[a-z_0-9]+ = ' build/signoff/det/spec/detector_check_block/$$corner/run.log \
	        | tee -a build/detector_sweep.txt; \
	    [ $$status -eq 0 ] || exit $$status; \
	done

# comparator offset over 30 mismatch samples at tt
comparator-offset:
	@mkdir -p build
	signoff sim -j 1 benches/blocks/comparator_offset.toml comparator_block --corner tt \
	    --out build/signoff/offset > build/comparator_offset.txt 2>&1; status=$$?; \
	    cat build/comparator_offset.txt; exit $$status

# block benches and the transfer, power-down and stability decks at the corner crossings, outside
# CI; build/signoff/crossings/spec/table.md judges the crossings' rows
CROSSINGS := ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ff_hot_low_wcs,ff_cold
crossings: ctrl layout
	@mkdir -p build
	signoff sim -j 6 benches/corners/crossings.toml core_block lo_buffer_block comparator_block \
	    gate_reference_block detector_check_block transfer powerdown stability --corner $(CROSSINGS) \
	    --out build/signoff/crossings > build/crossings.txt 2>&1; status=$$?; \
	    cat build/crossings.txt; exit $$status

# transfer deck over 30 mismatch samples at ss_cold and ss_hot, outside CI; the figures of
# every sample are kept in build/mismatch_transfer.csv
mismatch-transfer: ctrl layout
	@mkdir -p build
	signoff sim -j 6 benches/mismatch/transfer.toml transfer --corner ss_cold,ss_hot \
	    --out build/signoff/mismatch > build/mismatch_transfer.txt 2>&1; status=$$?; \
	    cat build/mismatch_transfer.txt; \
	    cp build/signoff/mismatch/spec/values.csv build/mismatch_transfer.csv 2>/dev/null; exit $$status

# model records too long for CI: the model characterised at one corner, then a full input
# sweep and 200 bursts in Icarus, written to doc/model_records.rst
RECORDS := build/signoff/records/spec/model/$(CORNER)
model-records: ctrl layout
	signoff sim -j 1 $(CONFIG) model --corner $(CORNER) --out build/signoff/records
	@mkdir -p build/records
	iverilog -g2012 -o build/records/model_records.vvp model/melora_model.sv benches/model_records_tb.sv
	vvp -N build/records/model_records.vvp +melora_params=$(RECORDS)/melora_model.params > build/records/model_records.log
	$(PYTHON) doc/model_records.py build/records/model_records.log $(RECORDS) $(CORNER) > build/records/model_records.rst
	cp build/records/model_records.rst doc/model_records.rst

# drawn core, built from its script; Magic leaves the resistor markers out, so they are added,
# and the extracted fingers are regrouped into the schematic's units for simulation
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl layout/resistor_layers.py layout/merge_fingers.py layout/extract.toml circuits/mixer_core.sp
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/mixer_core.tcl $(CURDIR)/build/layout > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/layout/mixer_core.gds || { echo "layout: Magic wrote no GDS"; tail -20 build/layout/magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/resistor_layers.py build/layout/mixer_core.gds
	signoff extract layout/extract.toml mixer_core
	$(PYTHON) layout/merge_fingers.py build/extracted/mixer_core.spice circuits/mixer_core.sp build/layout/mixer_core.spice

# the README's picture of the drawn core, committed with this generator
layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py build/layout/mixer_core.gds doc/img/mixer_core_layout.png

unit:
	$(PYTHON) -m pytest -q tests

ctrl-test:
	$(MAKE) -C rtl test

# Both configurations run at once: the core's three runs and its fault leave most cores idle,
# which the whole circuit's decks fill. The core's report is printed after the whole circuit's,
# and either failing fails the target.
# signoff gives each planted fault of the whole circuit its -j divided by the number of faults.
# At one and a half times the cores (12 on 8 cores) each of the three faults gets four jobs, and
# the two whose rows run at the four corners run the four at once; at the default of one job
# per core they got two each and ran in two rounds on mostly idle cores.
SIGNOFF_JOBS := $(shell echo $$(( $$(nproc) * 3 / 2 )))
signoff: ctrl layout
	@mkdir -p build
	signoff run $(CORE_CONFIG) > build/signoff-core.txt 2>&1 & core=$$!; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG); whole=$$?; \
	wait $$core; core_status=$$?; \
	echo "== signoff run $(CORE_CONFIG)"; cat build/signoff-core.txt; \
	[ $$whole -eq 0 ] && [ $$core_status -eq 0 ]

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: ctrl unit ctrl-test signoff pending

clean:
	rm -rf build
