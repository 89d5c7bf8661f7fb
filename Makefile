# Melora build and verification

CONFIG := signoff/melora.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all ctrl system bench detector-sweep comparator-offset crossings unit ctrl-test signoff pending test clean

all: ctrl

# controller compiled for d_cosim
ctrl:
	$(MAKE) -C rtl cosim

# main job: the whole circuit at one corner
system: ctrl
	signoff sim $(CONFIG) system --corner $(CORNER)

# any bench at one corner, e.g. make bench BENCH=transfer CORNER=ss_hot
bench: ctrl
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

# block benches and the transfer and power-down decks at the corner crossings, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_cold_bcs,ff_hot_wcs,ff_cold
crossings: ctrl
	@mkdir -p build
	signoff sim -j 6 benches/corners/crossings.toml core_block lo_buffer_block comparator_block \
	    gate_reference_block detector_check_block transfer powerdown --corner $(CROSSINGS) \
	    --out build/signoff/crossings > build/crossings.txt 2>&1; status=$$?; \
	    cat build/crossings.txt; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

ctrl-test:
	$(MAKE) -C rtl test

signoff: ctrl
	signoff run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: ctrl unit ctrl-test signoff pending

clean:
	rm -rf build
