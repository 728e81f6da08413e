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
the loop model is fitted to the block runs of each corner, the control logic has a self-checking bench
around the model, and it goes through the stock OpenROAD flow to a routed block that meets timing at the
flow's slow and fast corners. The rows of the specification that are not met, and the parts not built
yet (chiefly a DCO whose range, once chosen, holds over temperature and supply, with its header on the
regulated rail of `dco_reg`), are listed in `signoff/pending`, which CI prints.

## Results

The datasheet, `doc/datasheet.md`, lists every row with its figure, corner and run, the power by block,
the doubled-wire-load and crossing tables, and the CPU of each bench. The headline figures below are the
worst over corners, both temperature ends and 8 mismatch seeds, from the clean-clone run of `.ci/run` on
commit ebcf308. Transistor figures are from the schematic with junction areas and wire loads (no analog
layout exists), the logic's from the routed block, and the jitter is a model estimate from simulated
sensitivities and device noise.

| Figure | Limit | Worst | From |
|---|---|---|---|
| DCO span (dco_fmin, dco_fmax) | 3.0 to 5.75 GHz | 2.76 to 6.61 GHz | schematic |
| Band overlap | at least 20% | 88% | schematic |
| Prescaler at 6.9 GHz, slow, 0.665 V | divides by 4 and 5 | exact | schematic |
| Lock, whole loop on transistors at tt | within 2 steps, flag set | 2 steps, flag set | schematic |
| Bandwidth, peaking | 2 to 6 MHz, 2 dB | 3.80 to 4.14 MHz, 1.23 dB | model |
| Relock after a hop, recovery | 3 us | 0.30 us, 0.72 us | model |
| Jitter at 5.75 GHz | 5 ps (3.5 stretch) | 1.59 ps | model |
| Reference spur | -30 dBc | -54.8 dBc | schematic |
| Power of the whole IP at 5.75 GHz, tt | 32 mW (16 stretch) | 4.06 mW (2.08 mW analog, 1.98 mW logic) | schematic, routed logic |
| Setup and hold slack, route violations | 0, 0, 0 | 131 ps, 17 ps, 0 | routed logic |
| Model against transistors | 20% | 18.2% at tt (whole loop), 12.5% at slow (ten-cycle run; the figure turns on the run's start) | schematic |
| TDC bins, missing codes, jump across zero lag | 1.5 steps, 0, 4 codes (the project's own rows) | 1.52 steps, 0, 6 codes (missed) | schematic |
| Range held over the box | 5.75 GHz and 3.0 GHz | 4.87 and 4.01 GHz (missed) | schematic |

![DCO tuning curves](doc/dco_tuning.png)

![Settling at tt](doc/lock_transient.png)

![Phase noise by source at tt, model estimate](doc/phase_noise.png)

![Routed control logic](doc/ctrl_layout.png)

The four plots were drawn from the same CI run by `make plots` (`doc/plots.py`, `doc/phase_noise.py` and
`doc/layout.py`): the tuning curves are seed 1 of the `dco` runs (schematic), the settling plot is the
`settle` run with its behavioural run, the phase-noise plot is the `model` bench's estimate at tt, and the
layout is the `flow` bench's routed block (metals M2 to M7 only). `make datasheet` writes the datasheet's
row and CPU tables from the same run.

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
| settle | the whole loop on transistors at tt, N = 12, from a phase step until the lock flag rises | 30.3 minutes, 1 run |
| flow | the control logic through the stock OpenROAD flow on eight threads, then its timing and power | 52.5 minutes, 1 run |
| loop | at each corner, the settling run on behavioural blocks, then ten cycles at N = 23 on transistors | 13.8 to 19.4 minutes, 3 runs |
| dco | range choice, every band at fine 0 and 255, overlap, KDCO, DNL, carry kick, power | 4.7 to 6.9 minutes, 6 runs |
| divider | ratio for every N, power-up states, re-alignment window | 5.7 to 6.4 minutes, 6 runs |
| range_hold | up to 12 codes at the box's four corners, every seed | 5.2 to 5.9 minutes, 3 runs |
| model | block runs at the corner (DCO table and bits, TDC windows, DCO noise), fit, loop model, normalisation cases with two-step bins | 5.5 to 6.2 minutes, 3 runs |
| tdc | span, step and linearity over eight seeds, and seed 1's word against lag in a zero and a lock window | 3.6 to 4.9 minutes, 6 runs |
| prescaler | divide by 4 and by 5 at 6.9 GHz at the slow corner | 1.3 to 1.4 minutes, 2 runs |
| logic | the control logic in Icarus under cocotb around the model's plant, 17 cases | 1.1 minutes, 1 run |
| ctrl | the logic's review cases in Icarus around the testbench's plant | 0.3 minute, 1 run |
| synth | the control logic through the flow's synthesis, then its setup slack with ideal clocks | 0.8 minute, 1 run |
| reset | the logic's reset test in Icarus | under 0.1 minute, 1 run (not printed by the bench) |

The loop benches (`benches/loop.py`) take each block as behavioural or as transistors, so the loop was
closed on behavioural blocks first and then one block at a time (`signoff sim signoff/sustileclock.toml
swaps --corner tt`); `doc/notes/loop.md` records each step and the loop decks. The loop model (`model/`)
steps the plant (`model/plant.py`) and a bit-true port of the control logic (`model/ctrl_port.py`) one
reference cycle at a time, and its noise budget (`model/noise.py`) passes each source through the closed
loop (`model/dynamics.py`). The control logic also has self-checking testbenches around a plant written in
SystemVerilog (`tests/rtl`), which the unit tests run, and the port is held against the RTL cycle for
cycle there and in the logic bench. Every measurement in the benches has unit tests under `tests/`. The
one-off checks behind make targets (bare ring, range hold, bias start-up, output buffer, sizing sweep,
header rail regulator, prescaler states, counter leakage, TDC capture, TDC sweep over the whole span, doubled wire loads, crossings) are in `checks/`, and their results are in the notes.

The `flow` bench runs `flow/flow.tcl`, which takes the control logic through the stock OpenROAD flow on
the asap7 platform, and reads the slack at the flow's slow and fast Liberty corners, the router's violations
and a vectorless power estimate from the routed block (`doc/notes/flow.md`). The `synth` bench stops after
the flow's synthesis and reads the setup slack of the netlist at the same Liberty corners, with ideal clocks
and no wires, in about a CPU-minute. Four planted faults under `tests/faults/` guard the parts they test:
the DCO's fine pins reversed (bandwidth row), a prescaler flip-flop on the wrong clock phase
(prescaler_div5), the error sign inverted in the loop filter (logic bench) and the flow's clock periods
written in ns (synth_setup_slack).

Each design failure met so far has a note with its cause and fix under `doc/notes/`, one file a block.
`doc/design_review.rst` keeps the faults found in the plan by its reviews and what covers each.

CI (`.ci/run`) installs what it uses, runs `make test` in a clean clone and prints `signoff/pending`.
The CPU times above are the benches' own figures in the run of `.ci/run` on commit ebcf308 in a clean clone
on an 8-core machine. It took 2574 s of wall time (2204 s for the rows, 251 s for the four planted faults)
and about 282 CPU-minutes of benches (263.9 in the rows, about 18 in the faults), and ended SIGNOFF OPEN
with 50 of 55 rows met and all four faults caught. The flow (52.5 CPU-minutes on eight threads) and the
settling run (30.3 CPU-minutes on one thread) set the rows' wall time. The same run on commit ea2853c took
2916 s and about 326 CPU-minutes (305 in the rows). A bench's CPU moves by 10 to 20% from run to run with
the load beside it. CI misses the specification's aim of 30 minutes, and a machine of 2 cores would need
about 141 minutes, over its 120; this stands in the pending list.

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
