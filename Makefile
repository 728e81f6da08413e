# sustileclock

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/sustileclock.toml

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
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# dco

# divider
.PHONY: prescaler-states counter-leakage

prescaler-states:
	cd benches && $(PYTHON) prescaler_states.py

counter-leakage:
	cd benches && $(PYTHON) divider_leakage.py

# tdc

# rtl
rtl:

clean:
	rm -rf build
