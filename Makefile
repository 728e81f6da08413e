# sustileclock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sustileclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup build rtl test unit signoff pending clean

all: build

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: rtl

unit:
	$(PYTHON) -m pytest -q tests

test: build unit signoff

signoff:
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@cat signoff/pending

# dco

# divider

# tdc

# rtl
rtl:

clean:
	rm -rf build
