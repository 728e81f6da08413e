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

# tdc
.PHONY: tdc-netlist tdc-capture
tdc-netlist:
	$(PYTHON) benches/tdc_netlist.py

tdc-capture:
	$(PYTHON) benches/tdc_capture.py slow fast

# rtl
rtl:

clean:
	rm -rf build
