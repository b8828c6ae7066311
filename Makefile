# Giabo: logic synthesis, benches and sign-off

BENCH ?= main
CORNER ?= tt
JOBS ?= $(shell nproc)

include mk/ctrl.mk

.PHONY: all sim signoff test check clean

all: ctrl

# one bench at one corner, while designing
sim: ctrl
	signoff sim signoff/giabo.toml $(BENCH) --corner $(CORNER)

# the whole sign-off, as CI runs it
signoff: ctrl
	signoff run signoff/giabo.toml -j $(JOBS)

# the project's own tests, then the sign-off
test: ctrl-test
	python3 -m unittest discover -s tests -p 'test_*.py'
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/giabo.toml -j $(JOBS)

clean:
	rm -rf build
