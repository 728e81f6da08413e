# sustileclock

sustileclock is an integer-N all-digital PLL that gives one compute tile of a many-core accelerator its own
clock. From a 250 MHz reference it runs from 3.0 to 5.75 GHz in 250 MHz steps (N = 12 to 23), so that
voltage and frequency scaling can hop the tile between operating points. A flash TDC compares the reference
with the divided DCO clock, and control logic clocked by the reference turns the TDC code into range, band
and fine codes for a three-stage ring DCO. The IP is pre-layout: every analog block is a hand-written SPICE
subcircuit on the ASAP7 FinFET models at 0.7 V, and the control logic is synthesisable SystemVerilog.

```
 ref 250 MHz ─────────────►┌─────┐ q[39:0], sign ┌────────────────┐ range[1:0] ┌──────────┐  ┌────────┐
                           │ tdc │──────────────►│ ctrl (SV, ref) │ band[5:0]  │   dco    │─►│ outbuf │─► tile clock, 30 fF
              ┌───────────►└─────┘◄─── sync ─────│ PI, search,    │ fine[7:0]  │ 3 stages │  └────────┘
              │ div                              │ normalise, lock│───────────►│ bank,DAC │
  ┌──────────┐ ┌──────────┐  ┌─────────────┐     │ seq, regs      │            └────┬─────┘
  │ pcounter │◄│ swallow  │◄─│ prescaler45 │◄────┼── P[2:0] S[1:0]│     ibias ▲      │ clk (full swing)
  └──────────┘ └──────────┘mc└─────────────┘◄────┼── sync         │ ┌────────┐│      │
                                   ▲             └────────────────┘ │dco_bias│┘      │
                                   └───────────────────────────────────────────────┘
```

Every block exists as transistors or logic, the whole loop locks on transistors at the typical corner,
the loop model is fitted to the block runs of each corner, and the control logic has a self-checking bench
around the model. The rows of the specification that are not met, and the parts not built yet (the logic's
flow, and a DCO whose range, once chosen, holds over temperature and supply, with its header on the
regulated rail of `dco_reg`), are listed in `signoff/pending`, which CI prints.

## Results

Every transistor figure below is from the schematic (no layout exists) with junction areas on every device
and a wire load on every local net, run through `signoff sim` on this repository at the corner named, and
is the worst of 8 fixed mismatch seeds where the bench runs seeds. The model figures come from the loop
model fitted to that corner's schematic block runs, and the jitter is an estimate from simulated
sensitivities and device noise. All of them are from the clean-clone run of `.ci/run` on commit f2d5885,
which is the last change of the benches and cells.

| Row | Limit | Figure | Run |
|---|---|---|---|
| dco_fmin | at most 3.0 GHz | 2.72 GHz (fast, -40 C, read at fine 0 before the change below) | `dco` at tt, slow and fast, -40 and 125 C |
| dco_fmax | at least 5.75 GHz | 6.65 GHz (slow, -40 C, read at fine 255 before the change below) | same |
| band_overlap | at least 20% | 89% (slow, -40 C) | same |
| dco_fine_range | fine range of 1.5 top band steps | 1.87 (slow, -40 C) | same |
| prescaler_div4, prescaler_div5 | 4 and 5 at 6.9 GHz | 4 and 5 at -40 and 125 C | `prescaler` at slow, 0.665 V |
| divider_ratio | worst period's count within 0.001 of N | 0 for every N | `divider` at tt, slow and fast, -40 and 125 C |
| divider_6g9 | same at 6.9 GHz | 0 | `divider` at slow, 0.665 V |
| divider_powerup | no wrong first edge from any power-up state under `sync` | 0 | `divider`, every corner and temperature |
| tdc_span | at least 150 ps | 180.4 ps (fast, -40 C) | `tdc` at tt, slow and fast, -40 and 125 C |
| range_hold_fmax, range_hold_fmin | the range picked anywhere in the box reaches 5.75 GHz at band 63, fine 223 and 3.0 GHz at band 0, fine 32 everywhere in it | 4.87 and 4.01 GHz at fast (not met, listed) | `range_hold` at tt, slow and fast, commit bf7593e, 8 seeds, the box's four corners each |
| lock_tt, lock_tt_flag | hold within 2 steps, lock flag set | hold 1 step, lock flag 1 (started 11 steps off, within 2 steps from sample 20, lock at 227 ns) | `settle` at tt, whole loop on transistors |
| lock_settle, lock_settle_flag | hold within 2 steps, lock flag set | 1, 1 and 2 steps at tt, slow and fast; flag 1 | `loop`, settling run on behavioural oscillator and divider fitted at the corner |
| lock_count, lock_sign | count error 0, every correction against the error | 0 and 1 at every corner | `loop`, ten reference cycles at N = 23 on transistors |
| ref_spur | at most -30 dBc | -47.4, -41.9 and -48.6 dBc at tt, slow and fast | same |
| power, power_stretch | at most 32 mW (16 stretch) | 2.08 mW at tt | same, analog blocks only |
| agreement_tt | within 20% | 18.2% | `settle`, against the model on the same step |
| agreement_cycles | within 20% | 40%, 40% and 115% at tt, slow and fast (not met, listed) | `loop`, against the model on the same step |
| bandwidth | 2 to 6 MHz | 3.75, 4.26 and 3.13 MHz at tt, slow and fast | `model`, worst N after normalisation |
| peaking | at most 2 dB | 1.24, 1.20 and 1.43 dB | same |
| relock | at most 3 us | 0.264, 0.256 and 0.308 us | `model`, every change of N from random start phases |
| recovery | at most 3 us | 0.688, 0.652 and 0.696 us | `model`, reference lost for 2 us |
| jitter, jitter_stretch | at most 5 ps (3.5 stretch) | 1.23, 1.52 and 1.09 ps (estimate) | `model`, 100 kHz to 100 MHz at 5.75 GHz |
| startup | at most 20 us (stretch) | 17.2, 17.2 and 17.8 us | `model`, band search of every N |
| logic_bench, logic_cases | no failed check, at least 6 cases | 0 failures, 14 cases, 0 cycles where the model's port differs from the RTL | `logic`, control logic in Icarus under cocotb around the model's plant |
| reset_x | no unknown output | 0 | `reset`, control logic in Icarus |
| review_* and the ctrl bench's own rows | see `signoff/sustileclock.toml` | all met (drift: no lock drop, peak 4; ramp: lock back 135 cycles after it) | `ctrl`, control logic in Icarus around the testbench's plant |
| setup_slack, hold_slack, route_violations | | not run | the control logic has not been through the OpenROAD flow |

`cyc_power_mw` is the supply power of the analog blocks, taken from their `vdd` source over the ten
transistor cycles at 5.75 GHz. The control logic, its port drivers and the reference buffers have a supply
of their own and are not in it.

Block figures behind these rows, from the same runs:

| Block | Figure | tt | slow | fast |
|---|---|---|---|---|
| dco | top band step (%) | 2.78 | 3.48 | 2.14 |
| dco | fine DNL from finger currents (LSB) | 0.19 | 0.20 | 0.17 |
| dco | power near 5.75 GHz with bias (mW) | 2.28 | 1.82 | 2.66 |
| prescaler | highest working input (GHz) | | 18 at -40 C, 15 at 125 C | |
| tdc | mean step (ps) | 6.71 to 7.97 | 8.36 to 9.88 | 5.55 to 6.62 |
| divider | first TDC code after re-alignment, both ends of the release window (steps from lock) | -40 to +32 | -37 to +13 | -44 to +40 |

Each figure is the worst over both temperature ends unless a range is given. The per-run tables, with
each block's figures before and after the junction areas, are in the design notes of each block under
`doc/notes/`.

The dco bench now reads fmin at band 0, fine 32 and fmax at band 63, fine 223, so that normalisation
keeps 32 codes both ways at N = 12 and N = 23. Its typical run after that change gave 2.30 GHz and
7.05 GHz at -40 C (commit f6e4e58); the slow and fast figures above are from before it.

### Doubled wire loads

`make wireload` runs the prescaler, divider, DCO and TDC benches at tt, slow and fast, both temperature
ends, with every `cwire` at 0.15 fF and at 0.3 fF (`signoff sim ... --at cwire=3e-16`), and prints
both side by side. `make wireload-dco` and the like run one block. On the cells of commit 35739ab,
doubling the wire loads lowers the prescaler's highest working input at slow, 0.665 V from 19.0 to
16.5 GHz at -40 C and from 16.75 to 14.25 GHz at 125 C (found by stepping up from 6.9 GHz in 0.25 GHz
steps), still 2.07 times the 6.9 GHz that the specification asks for. The DCO's range hardly moves:
fmax falls by 0.2 to 0.4%, overlap and fine range move by under 8%, and every sample keeps
its range. The TDC step grows by 14 to 18% and its span with it. Every row holds; the TDC bench's own
saturation check fails at slow, 125 C, because the doubled chain spans more than the bench's 400 ps
lag (listed). The tables are in `doc/notes/wireload.md`.

### Crossings

The crossings that the specification's ranges allow are run outside CI by `make crossings`: slow and
cold (ss, 0.665 V, -40 C), fast and hot at low supply (ff, 0.665 V, 125 C), and the passives against the
process (ss with rscale and cscale 0.8, ff with 1.2). Each block's shortest bench runs once at each of
them on the schematic with mismatch seed 1 (the bias and buffer checks on nominal devices). On the
cells of commit d14cf1e every row and budget held at every crossing run, in 53 CPU-minutes; the DCO's
fmax was 6.52 GHz or more and its fmin 2.78 GHz or less. `doc/notes/crossings.md` has the tables and
what was not run.

### Range held over temperature and supply

The range is chosen once at start-up, so the `range_hold` bench runs the DCO at the four corners of the
-40 to 125 C by 0.665 to 0.735 V box in every sample and checks that the range picked at any of them
still reaches both ends of the tuning span at all of them. The present DCO misses: a fixed code moves
by 1.31 to 1.46 times over the box, 16 to 18% per 100 mV of supply and 11 to 16% from -40 to 125 C.
The header rail regulator that is to remove the supply term, `dco_reg`, is built and checked on its
own (`make dco-reg`, `doc/notes/dco_reg.md`). A revised DCO on that rail held both range-hold rows in
its own runs but is not in the design yet, because the regulator settles too slowly for the benches'
precise readings (`doc/design_review.rst`, B9).

![DCO tuning curves](doc/dco_tuning.png)

![Settling at tt](doc/lock_transient.png)

![Phase noise by source at tt, model estimate](doc/phase_noise.png)

The three plots were drawn from the same CI run by `make plots` (`doc/plots.py` and `doc/phase_noise.py`):
the tuning curves are seed 1 of the `dco` runs, the settling plot is the `settle` run with its behavioural
run, and the phase-noise plot is the `model` bench's estimate at tt.

## Quick start

You need the tools listed under Requirements. Two commands do everything:

```
make demo    # set up, then lock the loop at tt with behavioural blocks fitted to transistor runs
make test    # set up, build the logic, run the unit tests and signoff run on every configuration
```

`make demo` runs the bench `quick` through `signoff sim` at the typical corner. It first simulates the
transistor DCO (tuning table of the start-up range, and the lock code for N = 12 with its real loads) and the
transistor TDC (step), then closes the loop in ngspice with the control logic in Icarus through d_cosim. In
that run the DCO, the divider and the TDC are behavioural models in the logic simulator, fitted to the
transistor runs; only the control logic is the product's RTL. While it runs it prints each step and, for
every reference cycle, the TDC error with the band and fine codes then in use and the lock flag:

```
cycle 66 at 216.9 ns: e -1, band 28, fine 115, lock 1
```

It ends with the run's figures and `bh_locked = 1`. On an idle machine it takes about 2 minutes after
the 30 s of `make setup` (1.9 CPU-minutes of simulation in a run of 2026-12-21). The bench's whole output
stays in `build/demo/run/spec/quick/tt/command.log`, and its decks and logs beside it.

`make test` is what CI runs. Its last line is the verdict of `signoff run`: only SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Requirements

- `signoff`, the project's sign-off command, on PATH. It judges what the project builds; the project
  neither wraps nor tests it.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 and Yosys with `read_slang`.
- OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (platform asap7), and Tcl 8.6. `make plots` draws the
  routed logic with the klayout module of `$PYTHON_EXE`.
- The ASAP7 kit in `$PDK_ROOT/asap7` (models, BSIM-CMG OSDI module, cell netlists).
- Python 3.11 with `venv`. `make setup` installs NumPy, SciPy, pytest, Matplotlib and cocotb from PyPI
  into `.venv`.

## Interface

The analog top (`cells/top/sustileclock.sp`) and the control logic (`rtl/sustileclock_ctrl.sv`) meet at
these signals.

| Signal | Direction at the analog top | Domain | Description |
|---|---|---|---|
| ref | in | reference | 250 MHz reference, also the logic's clock |
| range[1:0] | in | static | coarse range, chosen once at start-up |
| band[5:0] | in | reference | capacitor band, up is faster |
| fine[7:0] | in | reference | fine DAC code, up is faster, one cycle of loop delay |
| p[2:0], s[1:0] | in | reference, falling edge | divider setting, N = 4P + S |
| sync | in | reference | re-alignment: holds the divider and clears the phase detector |
| q[39:0], sign | out | div | TDC thermometer word and which edge led, stable until the next sample |
| div | out | DCO | divided clock, rising edge near the reference edge in lock |
| out | out | DCO | tile clock into 30 fF |
| vdd, vss | supply | | 0.7 V, 5% either way |

The logic's register map, modes and timing are in `doc/notes/ctrl.md`.

## How it is verified

Each block has a bench under `benches/`, a Python script that writes plain ngspice decks around the netlist
that `signoff` hands it, runs them, and prints figures. `signoff/sustileclock.toml` lists the cells and the
benches, and includes the locked limits `signoff/sustileclock.limits.toml` unchanged. The benches run at the
typical, slow and fast corners, at both temperature ends where a row asks for it, over eight fixed mismatch
seeds.

| Bench | What it simulates | CPU per run |
|---|---|---|
| settle | the whole loop on transistors at tt, N = 12, from a phase step until the lock flag rises | 42.6 minutes, 1 run (36.1 run alone) |
| loop | at each corner, the settling run on behavioural blocks, then ten cycles at N = 23 on transistors | 13.5 to 20.2 minutes, 3 runs |
| dco | range choice, every band at fine 0 and 255, overlap, KDCO, DNL, carry kick, power | 5.2 to 10.0 minutes, 6 runs |
| divider | ratio for every N, power-up states, re-alignment window | 7.9 to 9.2 minutes, 6 runs |
| model | block runs at the corner (DCO table and bits, TDC, DCO noise), fit, loop model | 5.2 to 6.6 minutes, 3 runs |
| tdc | span, step and linearity | 2.4 to 3.8 minutes, 6 runs |
| prescaler | divide by 4 and by 5 at 6.9 GHz at the slow corner | 1.4 to 1.5 minutes, 2 runs |
| range_hold | 12 codes at the box's four corners, every seed | about 17 minutes, 3 runs (not yet in a CI run) |
| logic | the control logic in Icarus under cocotb around the model's plant, 14 cases | 1.1 minutes, 1 run |
| ctrl | the logic's review cases in Icarus around the testbench's plant | 0.4 minute, 1 run |
| reset | the logic's reset test in Icarus | under 0.1 minute, 1 run |

The loop benches (`benches/loop.py`) take each block as behavioural or as transistors, so the loop was
closed on behavioural blocks first and then one block at a time (`signoff sim signoff/sustileclock.toml
swaps --corner tt`); `doc/notes/loop.md` records each step and the loop decks. The loop model (`model/`)
steps the plant (`model/plant.py`) and a bit-true port of the control logic (`model/ctrl_port.py`) one
reference cycle at a time, and its noise budget (`model/noise.py`) passes each source through the closed
loop (`model/dynamics.py`). The control logic also has self-checking testbenches around a plant written in
SystemVerilog (`tests/rtl`), which the unit tests run, and the port is held against the RTL cycle for
cycle there and in the logic bench. Every measurement in the benches has unit tests under `tests/`. The
one-off checks behind make targets (bare ring, range hold, bias start-up, output buffer, sizing sweep,
header rail regulator, prescaler states, counter leakage, TDC capture, doubled wire loads, crossings) are in `checks/`, and their results are in the notes.

Each design failure met so far has a note with its cause and fix under `doc/notes/`, one file a block.
`doc/design_review.rst` keeps the faults found in the plan by its reviews and what covers each.

CI (`.ci/run`) installs what it uses, runs `make test` in a clean clone and prints `signoff/pending`.
The CPU times above are the benches' own figures in the run of `.ci/run` on commit f2d5885 in a clean clone
on an 8-core machine. It took 3009 s of wall time and about 222 CPU-minutes of benches, and ended SIGNOFF
OPEN with 40 of 44 rows met and the three planted faults caught (246 s). The settling run starts first and
sets the wall time. It took 42.6 CPU-minutes there and 36.1 when it ran beside fewer jobs, and machines here
differ by 1.2 to 1.5 times, so budget from the slower figure. CI still misses the specification's aim of 30
minutes; this stands in the pending list.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one leaf block a file; `top/` wires them |
| rtl/ | the control logic, one module a file |
| flow/ | the OpenROAD flow's configuration, SDC and script for the control logic |
| model/ | the loop model: plant, port of the control logic, loop dynamics and noise budget |
| benches/ | bench scripts, the co-simulation wrapper and behavioural models of the loop benches |
| checks/ | one-off checks behind make targets, outside CI |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; `rtl/` holds the logic's testbenches, `logic/` the logic bench, `faults/` the planted bugs |
| doc/ | design notes, the review table and the plots |
