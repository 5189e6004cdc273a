PYTHON ?= python3
CORNER ?= tt_1p20V_27C
LEVEL ?= 0.25
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build test signoff ci modulator loop clean

all: build

build:
	$(PYTHON) -m compileall -q vibsig benches

test: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "open items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

ci: test signoff

modulator: build
	signoff sim signoff/vibsig.toml modulator --corner $(CORNER) --at level=$(LEVEL)

loop: build
	$(PYTHON) -m vibsig.loop

clean:
	rm -rf build
