# Doubled wire loads

Nothing analog is drawn on ASAP7, so every local net of the schematics carries a wire capacitor of `{cwire}`,
which the specification's corners set to 0.15 fF. Doubling it to 0.3 fF stands in for layout. `make wireload`
runs the prescaler, divider, DCO and TDC benches at tt, slow and fast, each at -40 and 125 C, once at 0.15 fF
and once at 0.3 fF, and prints the figures of both side by side.

## Running it

| Target | Runs |
|---|---|
| `make wireload` | every block at both loads, then the table of all four |
| `make wireload-prescaler` (also `-divider`, `-dco`, `-tdc`) | one block at both loads, then its table |
| `make wireload-base-dco`, `make wireload-doubled-dco` | one block at one load, no table |

Each set is one `signoff sim` with `-j 2` (`WIRELOAD_JOBS`). The 0.15 fF set is a plain run and the doubled
set adds `--at cwire=3e-16` (`WIRELOAD_CWIRE`):

    signoff sim signoff/sustileclock.toml dco --corner tt,slow,fast -j 2 --out build/wireload/base/dco
    signoff sim signoff/sustileclock.toml dco --corner tt,slow,fast --at cwire=3e-16 -j 2 --out build/wireload/doubled/dco

The bench rows ask for -40 and 125 C, and `--at` adds cwire to those conditions, so each set of a block is
six runs. The run folders are `build/wireload/base/BLOCK/` and `build/wireload/doubled/BLOCK/`. Beside each
the target keeps `BLOCK.log` (signoff's output and its exit code) and `BLOCK.commit` (the commit, followed by
any local change to cells/, benches/ or signoff/). `checks/wireload.py` then reads both sets and writes the
table to `build/wireload/table.md`. It fails when a run gave no figure or crashed, when a run's header does
not hold the wire load of its set, when no deck of a run includes that header, or when the runs of a block
simulated different cells. A figure that misses a row of the specification is a result, so it is listed in
the table and does not fail the script.

A whole pass costs about 290 CPU-minutes, most of it in the DCO (8 to 11 CPU-minutes a run) and the divider
(7 to 9), and took about two and a half hours at `-j 2` on a shared machine. `WIRELOAD_CORNERS=slow`
limits both sets to one corner, and `WIRELOAD=DIR` moves both sets out of `build/wireload`. `WIRELOAD_BASE=DIR` takes the 0.15 fF figures from an
earlier run folder of the same commit in place of a new run. DIR may be a set like `build/wireload/base` or
the out folder of a whole `signoff run`. The script then checks that its cells match those of the doubled
runs, and names the commit as unknown where DIR holds no `BLOCK.commit`.

The DCO is expected to change. After a new DCO cell lands, `make wireload-dco` reruns both of its sets, and
the table names the commit that each set came from.

## How the load reaches the benches

`--at cwire=3e-16` needs no change in the project. Each run folder is named after its point
(`slow_cwire_3e-16_temp_125`), its `header.spice` begins with `* slow cwire=3e-16 temp=125` and holds
`.param cwire=3e-16`, and `SIGNOFF_CWIRE=3e-16` was found in the environment of a running bench. Every bench
deck includes that header, every cell takes its wire capacitors from `{cwire}`, and neither a cell nor a
bench sets cwire itself. The prescaler bench's own load on `q` (`4*cwire`) doubles with it.

## Prescaler speed

The prescaler bench sweeps the nominal netlist (no mismatch) upward from 6.9 GHz in 3 GHz steps to 30 GHz.
Those steps are too coarse for the margin, so `checks/prescaler_fmax.py` runs the slow runs again, on the
header and netlist that each run left in its folder. It starts at 6.9 GHz, goes on at the bench's highest
working frequency and steps up by 0.25 GHz to the bench's next step. The figure is the highest frequency up to
which every output period of both ratios counts exactly 4 or 5 input edges. The refined runs are kept in
`build/wireload/SET/prescaler.fine/`. At fast, -40 C the bench's figure at 0.15 fF is the top of its sweep,
so it is a lower bound.

## Results

All figures come from the schematic netlists (no layout exists) with junction areas and 15 mV threshold
mismatch on eight fixed seeds, and each is the worst seed that the bench prints, except the prescaler's fmax
figures, which come from the nominal netlist. The tables below are the output of `make wireload` as run once,
with the divider run in two parts: slow with the other blocks, then tt and fast with
`WIRELOAD_CORNERS=tt,fast WIRELOAD=build/wireload/ttfast` and the last table below. The commits that they name differ only in
the files of this study, so cells/ and benches/ are those of 35739ab in every run, and the script checked
that both sets of each block simulated the same cells. The DCO is today's cell, before its redesign.

Made by checks/wireload.py from build/wireload/base and build/wireload/doubled.

### prescaler

Schematic of prescaler45. Commit 16b21c2 at 0.15 fF and 35739ab at 0.3 fF; signoff sim exit 0 and 0. Each cell gives 0.15 fF / 0.3 fF.

| Corner | Temp (C) | fmax, 3 GHz sweep (GHz) | fmax, 0.25 GHz steps (GHz) | div4 | div5 | CPU (min) | CPU of the steps (min) | Rows missed |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 24 / 21 |  | 4 / 4 | 5 / 5 | 1.883 / 2.09 |  |  |
| tt | 125 | 21 / 18 |  | 4 / 4 | 5 / 5 | 1.848 / 2.126 |  |  |
| slow | -40 | 18 / 15 | 19 / 16.5 | 4 / 4 | 5 / 5 | 2.421 / 2.323 | 1.348 / 1.264 | none / none |
| slow | 125 | 15 / 12 | 16.75 / 14.25 | 4 / 4 | 5 / 5 | 2.466 / 2.256 | 1.425 / 1.379 | none / none |
| fast | -40 | 30 / 27 |  | 4 / 4 | 5 / 5 | 2.318 / 2.29 |  |  |
| fast | 125 | 27 / 21 |  | 4 / 4 | 5 / 5 | 2.367 / 2.059 |  |  |

### divider

Schematic of prescaler45, swallow, pcounter, tdc. Commit 6c09ec2 at 0.15 fF and 220b041 at 0.3 fF; signoff sim exit 0 and 0. Each cell gives 0.15 fF / 0.3 fF.

| Corner | Temp (C) | ratio error | ratio error at 6.9 GHz | window, early end (steps) | window, late end (steps) | ends saturated | CPU (min) | Rows missed |
|---|---|---|---|---|---|---|---|---|
| slow | -40 | 0 / 0 | 0 / 0 | -37 / -34 | 13 / 8 | 0 / 0 | 8.692 / 8.498 | none / none |
| slow | 125 | 0 / 0 | 0 / 0 | -33 / -32 | 8 / 5 | 0 / 0 | 8.97 / 8.039 | none / none |

### dco

Schematic of dco, dco_bias, outbuf. Commit d2a45c9 at 0.15 fF and f729603 at 0.3 fF; signoff sim exit 0 and 0. Each cell gives 0.15 fF / 0.3 fF.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | overlap (%) | top step (%) | fine range (steps) | range | CPU (min) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.28 / 2.28 | 7.113 / 7.086 | 171.2 / 166.9 | 2.776 / 2.786 | 2.676 / 2.681 | 2 / 2 | 8.25 / 9.41 | none / none |
| tt | 125 | 2.305 / 2.305 | 6.943 / 6.921 | 277 / 272.5 | 2.593 / 2.752 | 3.72 / 3.959 | 1 / 1 | 7.89 / 9 | none / none |
| slow | -40 | 1.767 / 1.766 | 6.652 / 6.629 | 89.39 / 88.29 | 3.377 / 3.433 | 1.868 / 1.912 | 3 / 3 | 8.09 / 9.79 | none / none |
| slow | 125 | 1.937 / 2.081 | 6.731 / 6.709 | 140 / 130.1 | 3.476 / 3.672 | 2.923 / 3.026 | 2 / 2 | 8.21 / 10.79 | none / none |
| fast | -40 | 2.723 / 2.722 | 6.94 / 6.924 | 393.8 / 387.2 | 2.142 / 2.176 | 4.877 / 4.868 | 1 / 1 | 9.57 / 10.69 | none / none |
| fast | 125 | 2.658 / 2.657 | 6.774 / 6.756 | 548.2 / 554 | 2.053 / 2.113 | 6.381 / 6.443 | 0 / 0 | 8.03 / 9.2 | none / none |

### tdc

Schematic of tdc. Commit 220b041 at 0.15 fF and 6ba1617 at 0.3 fF; signoff sim exit 0 and 1. Each cell gives 0.15 fF / 0.3 fF.

| Corner | Temp (C) | step (ps) | span (ps) | CPU (min) | Rows missed |
|---|---|---|---|---|---|
| tt | -40 | 6.707 / 7.835 | 224.9 / 262.4 | 3.697 / 3.893 | none / none |
| tt | 125 | 7.968 / 9.239 | 258.7 / 302.8 | 3.12 / 3.273 | none / none |
| slow | -40 | 8.358 / 9.894 | 274.1 / 327 | 3.807 / 3.153 | none / none |
| slow | 125 | 9.878 / 11.61 | 327.9 / 380.5 | 3.293 / 2.887 | none / none |
| fast | -40 | 5.551 / 6.39 | 180.4 / 212.2 | 4.658 / 3.605 | none / none |
| fast | 125 | 6.622 / 7.562 | 217.4 / 242.1 | 4.082 / 3.378 | none / none |

Runs that failed or gave no figure:

- tdc doubled at slow, 125 C: failure: seed 1 lag -400.2 ps: 39 ones where the word must saturate

The divider's tt and fast runs come from `checks/wireload.py divider --base build/wireload/ttfast/base
--doubled build/wireload/ttfast/doubled`. There signoff sim exits 1 in both sets, because the bench prints the
6.9 GHz row's figure at slow only.

Made by checks/wireload.py from build/wireload/ttfast/base and build/wireload/ttfast/doubled.

### divider at tt and fast

Schematic of prescaler45, swallow, pcounter, tdc. Commit 39d9004 at 0.15 fF and 6c09ec2 at 0.3 fF; signoff sim exit 1 and 1. Each cell gives 0.15 fF / 0.3 fF.

| Corner | Temp (C) | ratio error | ratio error at 6.9 GHz | window, early end (steps) | window, late end (steps) | ends saturated | CPU (min) | Rows missed |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0 / 0 |  | -40 / -37 | 32 / 12 | 1 / 0 | 8.466 / 7.405 | none / none |
| tt | 125 | 0 / 0 |  | -38 / -35 | 14 / 9 | 0 / 0 | 8.168 / 6.65 | none / none |
| fast | -40 | 0 / 0 |  | -44 / -42 | 40 / 19 | 3 / 0 | 9.153 / 7.74 | none / none |
| fast | 125 | 0 / 0 |  | -41 / -39 | 18 / 14 | 0 / 0 | 8.527 / 7.69 | none / none |

The failed TDC run is described under Findings.

## Findings

Doubling the wire loads lowers the prescaler's highest working input frequency at slow, 0.665 V from 19.0 to
16.5 GHz at -40 C and from 16.75 to 14.25 GHz at 125 C, 13 and 15% lower. The margin over the
specification's 6.9 GHz therefore falls from 2.4 to 2.1 times at the hot end, and both ratios stay exact at
6.9 GHz in every seed at every corner. The bench's own 3 GHz sweep loses one step at every corner and
temperature, and two at fast, 125 C.

The DCO's range hardly moves. Its fmax falls by 0.2 to 0.4% (the lowest is 6.629 GHz at slow, -40 C, against
6.652 GHz), fmin moves by under 1 MHz at five of the six points, and every sample keeps its range. Each ring
node already carries a fixed gate load of 3000 fins and a bank of 11.5 fF units, so 0.15 fF more on it is
lost. At slow, 125 C the worst fmin rose from 1.937 to 2.081 GHz (seed 4, with seed 8 up by 0.09 GHz and
the other seeds within 0.03 GHz). Extra load would slow the ring, so this rise more likely comes from the
bench's measurement of that code than from the ring, and it should be checked on the redesigned DCO. It
still lies 0.9 GHz under the specification's 3.0 GHz.

The TDC's mean step grows by 14 to 18% (9.88 to 11.61 ps at slow, 125 C), and its span with it, so the span
row holds with more room (212 ps at fast, -40 C). The loop's normalisation must absorb that change of TDC
gain. At slow, 125 C the chain now spans about 400 ps (395.5 ps in seed 1), so the bench's saturated
measurement at a lag of 400 ps reads a thermometer of 39 ones where it expects 40, and the bench fails that
check. The logic then sees a word that saturates only beyond about 400 ps at that corner.

The divider still divides every N exactly at every corner and temperature, and at 6.9 GHz at slow. Its
re-alignment window, coded with the TDC of the same wire load, spans fewer steps (at slow, -40 C, -37 to 13
becomes -34 to 8), mostly because each TDC step is longer. At 0.15 fF the late end saturates the TDC at tt
and fast, -40 C (32 and 40 steps, 1 and 3 saturated ends). With doubled loads the TDC's longer span
takes it back to 12 and 19 steps, and no end saturates.
