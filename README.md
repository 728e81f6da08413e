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

This is the first cut: every block exists as transistors or logic and the whole loop locks on transistors
at the typical corner. Most rows of the specification are not met or not measured yet; they are listed in
`signoff/pending`, which CI prints.

## Results

Every figure below is from the schematic (no layout exists), run through `signoff sim` on this
repository at the corner named, with no junction areas on any device yet (this stands in the pending
list). A transistor figure is the worst of 8 fixed mismatch seeds where the bench runs seeds. Rows of
the specification that no bench measures yet are pending, and each stands with its reason in
`signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| dco_fmin | at most 3.0 GHz | 2.66 GHz (fast, 125 C) | `dco` at tt, slow and fast, -40 and 125 C |
| dco_fmax | at least 5.75 GHz | 6.23 GHz (slow, -40 C) | same |
| band_overlap | at least 20% | 86% (slow, -40 C) | same |
| prescaler_div4, prescaler_div5 | 4 and 5 at 6.9 GHz | 4 and 5 at -40 and 125 C | `prescaler` at slow, 0.665 V |
| divider_ratio | error at most 0.1% | 0 for every N | `divider` at tt, slow and fast, -40 and 125 C |
| divider_6g9 | error at most 0.1% | 0 | `divider` at slow, 0.665 V |
| tdc_span | at least 150 ps | 191.5 ps (fast, -40 C) | `tdc` at tt, slow and fast, -40 and 125 C |
| lock_tt | hold within 2 steps | 1 step (started 11 steps off, within 2 steps from sample 18) | `settle` at tt, whole loop on transistors |
| lock_tt_flag | lock flag set | 1 | same |
| reset_x | no unknown output | 0 | `reset`, control logic in Icarus |
| review_drift_lock, review_drift_error | no lock drop, abs(e) at most 6 | 0 drops, peak 4 | `ctrl`, control logic in Icarus around the testbench's plant, DCO slowed 8% and restored in lock |
| review_rail_margin | every stored fine code 32 codes from both rails | 64 codes | `ctrl`, start-up of every N |
| review_ref_loss_clear, review_ref_loss_lock | lock cleared within 60 ns, no rise while the reference is absent | 38.1 ns, 0 rises | `ctrl`, reference stopped in lock |
| bandwidth, peaking, relock, recovery, jitter | | pending | the loop model is not built |
| agreement_tt, agreement_cycles | | pending | the loop model is not built |
| lock_settle, lock_settle_flag, lock_count, lock_sign, ref_spur, power | | pending | the per-corner loop bench is not built |
| logic_bench, logic_cases | | pending | the logic bench around the model is not built |
| setup_slack, hold_slack, route_violations | | pending | the control logic has not been through the OpenROAD flow |

Block figures behind these rows, from the same runs:

| Block | Figure | tt | slow | fast |
|---|---|---|---|---|
| dco | top band step (%) | 3.15 | 3.96 | 2.19 |
| dco | fine range (top band steps) | 2.75 | 1.81 | 5.20 |
| dco | fine DNL from finger currents (LSB) | 0.27 | 0.28 | 0.25 |
| dco | phase kick at a fine carry, seed 1 (ps) | 0.12 | 0.23 | 0.10 |
| dco | power near 5.75 GHz with bias (mW) | 2.14 | 1.77 | 2.78 |
| tdc | mean step (ps) | 5.93 to 7.00 | 7.20 to 8.47 | 5.04 to 5.95 |
| divider | first TDC code after re-alignment, from the nominal TDC's measured transfer (steps from lock) | -12 to -13 | -13 | -11 to -13 |

Each figure is the worst over both temperature ends unless a range is given. The per-run tables are
in the design notes of each block under `doc/notes/`.

![DCO tuning curves](doc/dco_tuning.png)

![Settling at tt](doc/lock_transient.png)

The tuning curves are seed 1 of the same `dco` runs, and the settling plot is the `settle` run above with
its behavioural run; `make plots` draws both from the folder of a `signoff run`.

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
transistor runs; only the control logic is the product's RTL. It prints the loop's TDC error for every
reference cycle and ends with `bh_locked = 1`. It takes about 7 CPU-minutes (7.4 in the run of 2026-12-20 at tt).

`make test` is what CI runs. Its last line is the verdict of `signoff run`: only SIGNOFF PASS is signed
off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Requirements

- `signoff`, the project's sign-off command, on PATH. It judges what the project builds; the project
  neither wraps nor tests it.
- ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 and Yosys with `read_slang`.
- The ASAP7 kit in `$PDK_ROOT/asap7` (models, BSIM-CMG OSDI module, cell netlists).
- Python 3.11 with `venv`. `make setup` installs NumPy, pytest and Matplotlib from PyPI into `.venv`.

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

| Bench | What it simulates | CPU per run in CI |
|---|---|---|
| settle | the whole loop on transistors at tt, N = 12, from codes of a behavioural run | 65.0 minutes, 1 run |
| dco | range choice, every band at fine 0 and 255, overlap, KDCO, DNL, carry kick, power | 6.7 to 9.6 minutes, 6 runs |
| prescaler | divide by 4 and by 5 at 6.9 GHz at the slow corner | 1.6 to 1.8 minutes, 2 runs |
| divider | ratio for every N, re-alignment offset in TDC steps | 5.7 to 8.4 minutes, 6 runs |
| tdc | span, step and linearity | 2.3 to 3.1 minutes, 6 runs |
| ctrl | the logic's review cases in Icarus: drift in lock, reference loss, start-up margins | 9.4 s timed alone, 1 run |
| reset | the logic's reset test in Icarus | under 0.1 minute, 1 run |

The loop benches (`benches/loop.py`) take each block as behavioural or as transistors, so the loop was
closed on behavioural blocks first and then one block at a time (`signoff sim signoff/sustileclock.toml
swaps --corner tt`); `doc/notes/loop.md` records each step. The control logic also has self-checking
testbenches around a plant written in SystemVerilog (`tests/rtl`), which the unit tests run. Every
measurement in the benches has unit tests under `tests/`.

Each design failure met so far has a note with its cause and fix under `doc/notes/`, one file a block.
`doc/design_review.rst` keeps the faults found in the plan by its reviews and what covers each.

CI (`.ci/run`) installs what it uses, runs `make test` in a clean clone and prints `signoff/pending`.
The CPU times above are the benches' own figures in a run of `.ci/run` on commit d9a0435 in a clean
clone on an 8-core machine, which took 3984 s of wall time and about 170 CPU-minutes of benches,
and ended SIGNOFF OPEN with 17 of 35 rows met (11 of the specification's 29 binding rows and the 6 rows
of the control logic's review cases). The settling run now starts first and alone sets the wall time.
The same machine ran the same benches about 1.5 times faster in a run on commit 8475f1d an hour
earlier (2731 s of wall time, settle 44.6 CPU-minutes), so budget from the slower figures. CI still
misses the specification's aim of 30 minutes; this stands in the pending list.

## Repository

| Folder | Holds |
|---|---|
| cells/ | one leaf block a file; `top/` wires them |
| rtl/ | the control logic, one module a file |
| benches/ | bench scripts, the co-simulation wrapper and behavioural models of the loop benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests; `rtl/` holds the logic's testbenches |
| doc/ | design notes and the review table |
