# sustileclock

VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/sustileclock.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup demo build rtl test unit signoff pending plots datasheet clean flow

all: build

# Python packages in a virtual environment of the clone
setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Main job: the closed loop locking at tt on behavioural blocks fitted to transistor runs
# signoff keeps a bench's output in its run folder, so the bench's log is followed while it runs.
DEMO := build/demo
demo: setup
	@rm -rf $(DEMO) && mkdir -p $(DEMO)
	@echo "signoff sim $(CONFIG) quick --corner tt --out $(DEMO)/run"
	@$(SIGNOFF) sim $(CONFIG) quick --corner tt --out $(DEMO)/run > $(DEMO)/signoff.log 2>&1 & pid=$$!; \
	    tail -n +1 -F --pid=$$pid $(DEMO)/run/spec/quick/tt/command.log 2>/dev/null; \
	    wait $$pid; status=$$?; cat $(DEMO)/signoff.log; exit $$status

build: setup rtl

unit: setup
	$(PYTHON) -m pytest -q tests

test: build unit signoff

signoff: setup
	$(SIGNOFF) lock
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@cat signoff/pending

# PNG plots and the datasheet's results tables from the last signoff run
RUN ?= build/signoff/sustileclock
ROUTED := spec/flow/tt/results/asap7/sustileclock_ctrl/base/6_final.gds

plots: setup
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/phase_noise.py $(RUN)
	test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE names no Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) doc/layout.py $(RUN)/$(ROUTED) doc/ctrl_layout.png

datasheet: setup
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(RUN_LABEL),--label "$(RUN_LABEL)")

# Control logic through the stock OpenROAD flow, as the flow bench runs it
flow: setup
	$(SIGNOFF) sim $(CONFIG) flow

# dco
.PHONY: dco dco-bare-ring dco-range-hold bias-startup dco-outbuf dco-sweep dco-reg
dco: setup
	$(SIGNOFF) sim $(CONFIG) dco --corner tt

dco-range-hold: setup
	$(PYTHON) checks/dco_range_hold.py

bias-startup: setup
	$(PYTHON) checks/bias_startup.py

dco-sweep: setup
	$(PYTHON) checks/dco_sweep.py cells/dco.sp

dco-bare-ring: setup
	$(PYTHON) checks/dco_bare_ring.py

dco-outbuf: setup
	$(PYTHON) checks/dco_outbuf.py

dco-reg: setup
	$(PYTHON) checks/dco_reg.py

# divider
.PHONY: prescaler-states counter-leakage

prescaler-states: setup
	$(PYTHON) checks/prescaler_states.py

counter-leakage: setup
	$(PYTHON) checks/divider_leakage.py

# tdc
.PHONY: tdc-capture
tdc-capture: setup
	$(PYTHON) checks/tdc_capture.py slow fast hot

# rtl
RTL      := $(sort $(wildcard rtl/*.sv))
RTL_TOP  := sustileclock_ctrl
COSIM    := -P ctrl_cosim.MODE=2 -P ctrl_cosim.N=12 -P ctrl_cosim.RANGE=1 \
            -P ctrl_cosim.BAND=22 -P ctrl_cosim.FINE=124

.PHONY: rtl-test cosim-smoke

rtl:
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s $(RTL_TOP) -o build/rtl/$(RTL_TOP).vvp $(RTL)
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL)
	yosys -q -l build/rtl/yosys.log \
	    -p "read_slang $(RTL) --top $(RTL_TOP); synth -top $(RTL_TOP); check -assert"

rtl-test: setup
	$(PYTHON) -m pytest -v tests/test_rtl.py

cosim-smoke:
	mkdir -p build/cosim
	iverilog -g2012 -s ctrl_cosim $(COSIM) -o build/cosim/ctrl_cosim benches/ctrl_cosim.sv $(RTL)
	cd build/cosim && ngspice -b ../../benches/ctrl_cosim_smoke.sp > smoke.log 2>&1
	grep -E "^(sync_release|lock_rise|lock_fall|strobe_period|[a-z_]+_at_[0-9]+n) " build/cosim/smoke.log
	! grep -qE "^Error|[Ee]rror:|failed|out of interval" build/cosim/smoke.log
	grep -qE "^lock_rise += +[0-9]" build/cosim/smoke.log
	grep -qE "^strobe_period += +8\.0+e-09" build/cosim/smoke.log

clean:
	rm -rf build

# crossings of process, supply, temperature and passives, outside CI
CROSSING_BLOCKS := prescaler divider divider-top tdc dco bias outbuf
.PHONY: crossings crossings-table $(addprefix crossings-,$(CROSSING_BLOCKS))

crossings: setup
	status=0; for block in $(CROSSING_BLOCKS); do $(PYTHON) checks/crossings.py $$block || status=1; done; \
	$(PYTHON) checks/crossings.py table && exit $$status

crossings-table: setup
	$(PYTHON) checks/crossings.py table

crossings-prescaler: setup
	$(PYTHON) checks/crossings.py prescaler

crossings-divider: setup
	$(PYTHON) checks/crossings.py divider

# after crossings-divider, whose seed 1 netlists it takes
crossings-divider-top: setup
	$(PYTHON) checks/crossings.py divider-top

crossings-tdc: setup
	$(PYTHON) checks/crossings.py tdc

crossings-dco: setup
	$(PYTHON) checks/crossings.py dco

crossings-bias: setup
	$(PYTHON) checks/crossings.py bias

crossings-outbuf: setup
	$(PYTHON) checks/crossings.py outbuf

# wireload
WIRELOAD_BLOCKS  := prescaler divider dco tdc
WIRELOAD_CORNERS := tt,slow,fast
WIRELOAD_CWIRE   := 3e-16
WIRELOAD_JOBS    := 2
WIRELOAD_BASE    :=
WIRELOAD         := build/wireload

# The prescaler bench sweeps in 3 GHz steps, so its slow runs are stepped again in 0.25 GHz steps above its figure.
# The table lists a failed refinement as a missing figure, so make goes on.
WIRELOAD_FINE = $(if $(filter prescaler,$(1)),$(PYTHON) checks/prescaler_fmax.py --corner slow $(2) \
                || echo "fine steps of the prescaler failed in $(2)")
WIRELOAD_TABLE = $(PYTHON) checks/wireload.py --cwire $(WIRELOAD_CWIRE) $(if $(WIRELOAD_BASE),--base $(WIRELOAD_BASE))

.PHONY: wireload $(addprefix wireload-,$(WIRELOAD_BLOCKS)) $(addprefix wireload-runs-,$(WIRELOAD_BLOCKS)) \
        $(addprefix wireload-base-,$(WIRELOAD_BLOCKS)) $(addprefix wireload-doubled-,$(WIRELOAD_BLOCKS))

# Record the commit and any local change to the cells or benches beside each run, since --out empties its folder.
# A failing row makes signoff exit non-zero; the exit code is kept in the log and the table shows the figure.
$(addprefix wireload-base-,$(WIRELOAD_BLOCKS)): wireload-base-%: setup
	mkdir -p $(WIRELOAD)/base
	{ git rev-parse HEAD; git status --porcelain -- cells benches signoff; } > $(WIRELOAD)/base/$*.commit
	{ $(SIGNOFF) sim $(CONFIG) $* --corner $(WIRELOAD_CORNERS) -j $(WIRELOAD_JOBS) \
	    --out $(WIRELOAD)/base/$*; echo "signoff exit $$?"; } 2>&1 | tee $(WIRELOAD)/base/$*.log
	$(call WIRELOAD_FINE,$*,$(WIRELOAD)/base)

$(addprefix wireload-doubled-,$(WIRELOAD_BLOCKS)): wireload-doubled-%: setup
	mkdir -p $(WIRELOAD)/doubled
	{ git rev-parse HEAD; git status --porcelain -- cells benches signoff; } > $(WIRELOAD)/doubled/$*.commit
	{ $(SIGNOFF) sim $(CONFIG) $* --corner $(WIRELOAD_CORNERS) --at cwire=$(WIRELOAD_CWIRE) -j $(WIRELOAD_JOBS) \
	    --out $(WIRELOAD)/doubled/$*; echo "signoff exit $$?"; } 2>&1 | tee $(WIRELOAD)/doubled/$*.log
	$(call WIRELOAD_FINE,$*,$(WIRELOAD)/doubled)

# With WIRELOAD_BASE set to the out folder of a run of the same commit, its figures stand for 0.15 fF.
$(addprefix wireload-runs-,$(WIRELOAD_BLOCKS)): wireload-runs-%: setup
	$(if $(WIRELOAD_BASE),$(call WIRELOAD_FINE,$*,$(WIRELOAD_BASE)))
	$(if $(WIRELOAD_BASE),,$(MAKE) --no-print-directory wireload-base-$*)
	$(MAKE) --no-print-directory wireload-doubled-$*

$(addprefix wireload-,$(WIRELOAD_BLOCKS)): wireload-%: wireload-runs-%
	$(WIRELOAD_TABLE) $*

wireload: $(addprefix wireload-runs-,$(WIRELOAD_BLOCKS))
	$(WIRELOAD_TABLE) $(WIRELOAD_BLOCKS)
