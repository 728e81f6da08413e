# Control logic through the OpenROAD flow

`sustileclock_ctrl` goes through the stock OpenROAD flow on the asap7 platform with the RVT cells, from the
SystemVerilog in `rtl/` (read by Yosys's `read_slang`) to a routed, filled GDS. `flow/flow.tcl` runs the
flow's stages one by one in a work folder of its own and then reports timing and power. The `flow` bench
runs it under signoff and prints the rows setup_slack, hold_slack, route_violations and
logic_power_record. The `synth` bench stops after the flow's synthesis and times the netlist (see
Synthesis timing below).

    make flow                                    # the bench, under signoff sim
    make synth                                   # the synthesis timing bench, under signoff sim
    tclsh flow/flow.tcl build/flow               # the script alone, into build/flow

The stages' logs go to `WORK/STAGE.log`, the flow's own logs, reports and results to
`WORK/{logs,reports,results}/asap7/sustileclock_ctrl/base/`. The flow runs on eight threads on any
machine, so that every machine runs the same flow; on fewer cores the threads share them. The script
sets OMP_WAIT_POLICY to PASSIVE, so that idle threads sleep instead of spinning (see Cost). An earlier run
of the same RTL and constraints on two threads, with slightly different repair settings, gave 18.44 ps of
hold slack against 18.32 ps. On the RTL of commit 9da870d, four threads (run flow1, with the TDC word's
input delay at 600 ps) and eight (run flow8, at 650 ps, `signoff sim ... flow` with only a model and a
loop bench beside it on an 8-core machine) gave the same figures: setup slack 176.2 ps at slow,
hold slack 18.3 ps at fast, no router violation, 15,454 cells, 2.02 mW. The eight-thread run took 15.2
minutes and 62.8 CPU-minutes (routing 9.3 minutes), against 45.7 minutes and 112.9 CPU-minutes for
flow1 on four threads beside other runs. `FLOW_CORES` sets another count.

## Constraints

The SDC (`flow/constraint.sdc`) is in the units of the asap7 Liberty, ps and fF.

| Item | Value | Reason |
|---|---|---|
| clk_ref | 4000 ps | the 250 MHz reference |
| clk_div | 1250 ps | the divided DCO clock runs up to about 9.6 GHz / 12 during a band search |
| clock groups | clk_ref and clk_div asynchronous | the watchdog's only crossings are a toggle into a two-flop synchroniser and the lost flag back through another |
| uncertainty | 20 ps | |
| derate | 0.95 early, 1.05 late, cells and nets | the specification's 5% |
| tdc_q, tdc_sign | 650 ps after the rising edge, captured on the falling edge | the word is final within the span at slow (356 ps, about 430 ps with doubled wire loads by the ratio of the last wire-load run) plus 182 ps from the last sample |
| register port and rst_n | 800 ps (20% of the period) | driven by registers on clk_ref |
| outputs | 800 ps | the DCO codes, P, S and sync drive kit inverters at the analog ports |
| drive and load | BUFx2 on every input, 2 fF on every output | |

The flow maps at the slow Liberty (SS, 0.63 V, 100 C) and repairs and reports at both slow and fast (FF,
0.77 V, 25 C), which are wider than the specification's 0.665 to 0.735 V. Hold is repaired to 20 ps above
zero. Setup repair is bounded by count: the worst 5% of the failing endpoints, for at most 50 iterations a
stage (`flow/repair_bound.tcl` wraps the stock helper, which passes no limit). The logic meets timing
without setup repair after the floorplan, so the bound only acts on a badly constrained run, such as the
planted fault below.

## Reports

After the flow, `flow/report.tcl` loads the final database with its extracted parasitics twice. With both
corners loaded it writes `7_timing.rpt`: the slack of every path group at each corner for setup and for
hold (`report_checks -format slack_only`), the output of `check_setup` (unconstrained endpoints, unclocked
registers, loops, clocks), and the worst paths. With the typical Liberty (TT, 0.70 V) alone it writes
`7_power.rpt`. The bench reads both, and the router's last violation count from `5_2_route.log`, and
fails when a report, a section, a layout file or a metric is missing or a line cannot be read.

The power figure is vectorless: every data input toggles once in ten clock cycles and OpenSTA propagates
the activity through the logic. In tracking the register port is idle and the TDC word moves a bit or two
a cycle, so the figure is an upper estimate.

## Synthesis timing

The `synth` bench (`benches/synth.py`) takes the logic through the flow's own synthesis, with the same
`flow/config.mk` and SDC as the flow bench, and stops there. `flow/synth_timing.tcl` then loads
`1_synth.odb` and `1_synth.sdc` with both Liberty corners, as the flow's later stages do, and writes
`1_timing.rpt`. The report holds the setup slack of every path group at slow and at fast, the output of
`check_setup`, the cell count and cell area of the netlist, and the worst setup paths. Clocks are ideal and
no wire is estimated, so each net loads only the pins it drives. The 5% derate comes with the SDC. The
bench runs on one thread and reuses the flow bench's report readers.

The bench prints `setup_slack_ns`, the worst over both corners, which the project's row synth_setup_slack
holds at zero or more. Beside it are the slack at each corner, the cell count and area, and the number of
lines that `check_setup` printed. It fails when synthesis or the timing run exits with an error, or when
the report, one of its sections, the group of clk_ref or clk_div, or a line of the report is missing or
cannot be read.

The figure leaves out OpenSTA's group of recovery and removal checks, `asynchronous`. At synthesis rst_n is
a single unbuffered net into every register, so its recovery slack reads -2.4 ns at slow. The flow buffers
that net when it repairs the placed design, and the routed block meets recovery within setup_slack, which
takes every group. The bench prints the recovery slack as a line of its log, not as a figure.

Figures of the synthesised netlist from run synth-b, which was `signoff sim signoff/sustileclock.toml
synth --corner tt --out build/synth-b` on the sources of commit f28fc90, on an 8-core machine shared with
other benches.

| Figure | Slow (SS, 0.63 V, 100 C) | Fast (FF, 0.77 V, 25 C) |
|---|---|---|
| worst setup slack of the clock groups | 145.5 ps (clk_ref) | 766.2 ps (clk_ref) |
| clk_div setup slack | 962.8 ps | 1,104.4 ps |
| recovery slack, not judged | -1,087.2 ps | 207.6 ps |

| Figure | Value |
|---|---|
| synth_setup_slack | 0.1455 ns, met |
| cells | 13,268, as in Yosys's own statistics |
| cell area | 1,658.3 um2 |
| constraint warnings from `check_setup` | 0 |
| cost | 1.03 CPU-minutes and 1.4 minutes of wall time |

In the CI run on commit ea2853c the same bench gave 163.1 ps, 13,468 cells and 1,716.4 um2.

The worst setup path at slow runs from the TDC word (tdc_q[22], 650 ps after the rising edge) through the
decoder's count into the error register, which captures on the falling edge of clk_ref.

## Power record

The power row counts the whole IP, and the logic's part of it is this flow's estimate. Since the loop
bench cannot wait an hour for a flow run, it reads the logic's figure from a committed record,
`flow/logic_power.json`. The record holds the total in mW (`logic_power_mw`), the run that it came from,
the report it read, the conditions, and which generator wrote it. You renew it from a finished flow run:

    make logic-power RUN=build/flow                  # a flow work folder
    make logic-power RUN=build/signoff/sustileclock RUN_LABEL="flow bench of the CI run on commit abc1234"

`benches/logic_power.py` reads `7_power.rpt` with the flow bench's own report reader, writes the record
and reads it back as the loop bench does. The loop bench stops before its first run when the record is
missing, is not JSON, or lacks a field, or when the figure is not a positive number.

A stale record cannot stand. After its own estimate the flow bench prints the record's figure
(`logic_power_record_mw`) and their difference in percent of its estimate
(`logic_power_record_error_pct`), which the project's row logic_power_record holds to 2%. Without a
readable record the flow bench fails.

The committed record holds 1.976 mW, written by `make logic-power` from run flowrun-d, the flow bench
alone (`signoff sim signoff/sustileclock.toml flow --corner tt --out build/flowrun-d`, eight threads) on
the sources of commit f28fc90, whose sequencer stores its table without reset. Against the record before
it (2.549 mW, from the RTL with the table reset) the same run read logic_power_record at 29.0%, so the
row caught the stale record. Against the new record it reads 0.001%. An earlier record of 2.02 mW, typed
in from the datasheet of the CI run on commit 85bc8ca, was caught the same way at 20.8%.

## Results

Figures of the routed logic from the flow bench, in run flowrun-d on the sources of commit f28fc90.

| Figure | Slow (SS, 0.63 V, 100 C) | Fast (FF, 0.77 V, 25 C) |
|---|---|---|
| worst setup slack | 131.0 ps (clk_ref) | 848.2 ps (clk_ref) |
| worst hold slack | 64.6 ps (clk_ref) | 17.2 ps (clk_ref) |

| Figure | Value |
|---|---|
| router violations | 0 |
| constraint warnings from `check_setup` | 0 |
| cells, including 686 tie cells, 498 hold buffers and the taps | 14,739 |
| flip-flops | 1,104: 684 with asynchronous reset (DFFASRHQNx1) and the table's 420 without (DFFHQx4) |
| cell area | 1,750 um2 |
| block | 4,187 um2 (about 65 um square), cells filling 48% of the core |
| power at the TT Liberty, vectorless | 1.976 mW, of which 1.317 mW combinational, 0.366 mW in the clock tree and 0.292 mW in the flip-flops |

The worst setup path is the half-period path from the falling-edge capture of the error (u_decode.error[3])
through the error multiply into the loop filter's integrator. The worst hold path is at the fast corner,
where the flow inserted 421 hold buffers after the clock tree and 77 after global routing, to its 20 ps
margin.

The same figures from the CI run on commit ea2853c, before the table lost its reset, are below.

| Figure | CI run, commit ea2853c | flowrun-d, commit f28fc90 |
|---|---|---|
| setup slack at slow | 206.8 ps | 131.0 ps |
| hold slack at fast | 18.3 ps | 17.2 ps |
| cells | 15,334 | 14,739 |
| tie cells | 1,100 | 686 |
| flip-flops with asynchronous reset | 1,098 | 684 |
| cell area | 1,826.7 um2 | 1,750.2 um2 |
| block | 4,324 um2 | 4,187 um2 |
| power, vectorless | 2.549 mW | 1.976 mW |
| CPU and wall time of the bench | 57.3 CPU-minutes, 19.1 minutes | 54.9 CPU-minutes, 16.5 minutes |

The setup slack moved although the filter's RTL did not. Yosys's ABC maps the whole flattened design at
once and with no delay target, so a change anywhere can move the mapping of the half-period path. In the
flow's synthesis, run outside the benches with the same configuration, that path had 485 ps with the
table reset and 489 ps without it, while the decoder's path moved from 163.1 ps to 145.5 ps (synth bench,
CI run and run synth-b).

## Planted fault

`tests/faults/flow_period_ns.patch` writes both periods in ns (4 and 1.25), as they would be on a kit whose
Liberty is in ns. The asap7 flow then times the logic at 250 GHz. The fault's entry names
synth_setup_slack, so signoff reruns only the synthesis timing bench on the patched copy, not the whole
flow.

For run c10-synth-fault the patch was applied with `patch -p1` to a copy of the sources of an earlier revision,
and the synth bench was run there with `signoff sim ... synth --corner tt`, as the fault's entry runs it.
synth_setup_slack read -1.884 ns and failed.

| Run | Slow | Fast | synth_setup_slack | Cost |
|---|---|---|---|---|
| c10-synth, clean, same revision | 114.5 ps | 753.3 ps | 0.1145 ns, met | 0.99 CPU-minutes, 1.0 minute |
| c10-synth-fault, periods in ns | -1,883.5 ps | -1,244.7 ps | -1.884 ns, missed | 0.92 CPU-minutes, 0.9 minutes |

Both netlists have 13,539 cells and 1,725.7 um2. The flow takes ABC's delay target from the first
`-period` value in the SDC, which here is `$ref_period`. It reaches the shell as an empty string, so ABC
maps with no delay target in either run, and the fault changes only the timing.

`signoff run --only faults` was not run, since it plants every fault, and neither was the whole flow on
the patched copy. Before this change the fault was aimed at setup_slack. In the clean-clone CI run on
commit 5b46e87 the faulted flow routed with no violation and gave a setup slack of -1,606 ps at slow and
-1,065 ps at fast, so setup_slack failed at -1.606 ns (hold read -160 ps). Setup repair stopped at its
bound, and the run took 87.8 CPU-minutes and 29 minutes on four threads. In the CI run on commit 85bc8ca
it took 74.9 CPU-minutes and 17 minutes on eight threads and failed setup_slack at -1.680 ns.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Setup slack -401 ps at slow after the clock tree, at the TDC decoder's error register | The count of 40 ones and the subtraction of the target took 1.54 ns at the slow Liberty, through twelve of the kit's full-adder cells (about 65 ps each), behind an input delay of 1 ns | The flow gives no adder map, so ABC maps the adders as gates (the decoder alone settled 450 ps sooner), and the TDC word's input delay is taken from the TDC's span and settling time (600 ps) |
| A run with the periods in ns was still in setup repair after the clock tree after 50 minutes, at 1240 iterations | The stock flow repairs every failing endpoint with no limit on iterations | Repair the worst 5% of endpoints for at most 50 iterations a stage |
| The flow bench ran the router on one thread | signoff gives every bench OMP_NUM_THREADS=1, which `nproc` follows | The script sets its thread count itself (four, eight from the TDC-transfer revision on, to shorten CI) |

## Cost

The detailed router takes about two thirds of the flow's CPU. Its first iteration leaves about 3,000
violations (most of them end-of-line keep-outs on M2), its second reroutes the whole block again and
leaves about 300, and two or three more bring them to zero. Each of the first two iterations costs about 13
CPU-minutes whatever its count, so only a first iteration with no violation at all would shorten routing
by much. Global placement used to keep its idle OpenMP threads spinning. With OMP_WAIT_POLICY set to
PASSIVE its two steps took 84 CPU-seconds in run flowrun-d against 389 in the CI run, with the same
density and thread count.

| Run | Sources, settings | Router violations by iteration | Router CPU | Bench CPU | Wall time |
|---|---|---|---|---|---|
| CI run, flow bench | commit ea2853c, 45% utilisation, density 0.60 | 3,413, 342, 241, 0 | 37.7 min | 57.3 min | 19.1 min |
| flowrun-a | commit d287ca2 (shared error products), 40%, 0.50, idle threads sleep | 2,959, 279, 118, 4, 0 | 36.2 min | 54.1 min | 19.3 min |
| flowrun-b | commit f28fc90, 45%, 0.60 | 3,090, 302, 242, 6, 0 | | not kept | |
| flowrun-c | commit f28fc90 with one site of padding either side of each cell in detailed placement | 3,381 after the first | | stopped | |
| flowrun-d | commit f28fc90, 45%, 0.60 | 3,090, 302, 242, 6, 0 | 35.9 min | 54.9 min | 16.5 min |

Lower density (run flowrun-a) and padding (run flowrun-c) did not bring the first iteration near zero, so
the floorplan stays at 45% and 0.60. Earlier trial runs at 30% utilisation, with a stronger
global-routing derate on M2 and M3, or with one tie cell for all the set pins cost as much or more in their
first router iterations. The lever is the logic's size, and removing the table's reset took 420 flip-flops'
set and reset pins and 414 tie cells off the router.

Run flowrun-b was stopped because its `make finish` started again from synthesis. The flow's make rebuilds
every stage whose inputs are newer than its results, and a source file had been rewritten with the same
content during the run. Do not touch `rtl/` or `flow/` while a flow run is in progress. Run flowrun-c was
stopped after the router's first iteration, which was enough to judge it.

## Not run

- A whole `signoff run` with the synth bench and its row, and a CI run since the fault was moved to it.
- The flow's `make lvs`, which fails as installed, and its KLayout DRC. The router's own violation count is
  the figure.
- A gate-level simulation of the routed netlist, and an equivalence check against the RTL.
- Timing at the specification's own supply and temperature corners; the flow's Liberty corners are wider.
