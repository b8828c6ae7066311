# Giabo: logic synthesis, benches and sign-off

BENCH ?= main
CORNER ?= tt
JOBS ?= $(shell nproc)

include mk/ctrl.mk
include mk/layout.mk
include mk/analysis.mk

.PHONY: all sim signoff test check clean

all: ctrl layout

# one bench at one corner, while designing
sim: ctrl layout
	signoff sim signoff/giabo.toml $(BENCH) --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: ctrl layout
	signoff run signoff/giabo_core.toml -j $(JOBS)
	signoff run signoff/giabo_bank.toml -j $(JOBS)
	signoff run signoff/giabo.toml -j $(JOBS)

# the project's own tests, then the sign-off
test: ctrl-test layout
	python3 -m unittest discover -s tests -p 'test_*.py'
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/giabo_core.toml -j $(JOBS)
	signoff run signoff/giabo_bank.toml -j $(JOBS)
	signoff run signoff/giabo.toml -j $(JOBS)

clean:
	rm -rf build
