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
.PHONY: dco dco-bare-ring dco-range-hold bias-startup dco-outbuf
dco:
	$(SIGNOFF) sim $(CONFIG) dco --corner tt

dco-range-hold:
	$(PYTHON) benches/dco_range_hold.py

bias-startup:
	$(PYTHON) benches/bias_startup.py

dco-bare-ring:
	$(PYTHON) benches/dco_bare_ring.py

dco-outbuf:
	$(PYTHON) benches/dco_outbuf.py

# divider

# tdc

# rtl
rtl:

clean:
	rm -rf build
