# Melora build and verification

CONFIG := signoff/melora.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all ctrl system bench unit ctrl-test signoff pending test clean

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
