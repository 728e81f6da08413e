# Flash TDC

The TDC measures the time between the rising edges of `ref` and `div` with a 40-stage inverter chain. Whichever edge comes first starts the chain, and the taps are sampled when the other edge arrives or when the leading edge leaves the end of the chain, whichever is first. The cell is `cells/tdc.sp`, written by hand. The chain stage and the two samplers (one for rising and one for falling taps) are subcircuits in the same file, instanced 40 times (41 samplers with the sign). Each of them declares its threshold offsets as parameters (dvt...) on its `.subckt` line, and the testbench's mismatch pass draws a separate set for every instance line. The cell holds 463 FinFETs, against 568 in the first version.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | input | Reference clock, rising edge is the timing edge |
| div | input | Divided DCO clock, rising edge is the timing edge |
| sync | input | High clears the phase detector and holds it cleared |
| q0 to q39 | output | Thermometer word from q0: q[i] is 1 when the leading edge has passed tap i |
| sign | output | 1 when ref led (div lagged) |
| vdd, vss | supply | 0.7 V |

The subcircuit line is `.subckt tdc ref div sync q0 q1 ... q39 sign vdd vss`. Every output is full swing and static between samples, and is meant to drive one logic input.

## How it works

Each half of the phase detector has an armed node that is precharged while its input is low and `rst` is low. A rising input edge on an armed half pulls its latched node low, so `up` (or `dn`) goes high and stays high when the input falls again. A cross-coupled NAND pair on `up` and `dn` remembers which rose first and feeds the sign sampler.

The first of `up` and `dn` starts the chain through a NOR gate and twelve pad inverters. The strobe goes high when both `up` and `dn` are high or when the last tap has switched, and runs down a delay line of eleven inverters. The first five delays form the erase pulse and the sixth to the eleventh the set window (about 35 ps at typical). The word is the state of the taps when the window closes. The pad is one or two steps shorter than the sampling path, so a phase error of zero gives a word of one or two ones, and lock (20 ones) sits about 18 steps of reference lead from zero. The latched nodes and the `up` and `dn` inverters have two fins, so that the start and the strobe do not slow when both inputs switch together, which flattened the word near zero lag.

Each sampler is a static latch with minimum RVT keepers, one erase device and a two-high set stack. The erase pulse drives every latch to 0 through its erase device. The window then sets every latch whose tap has passed. Because the edge only moves forward until the reset, a tap that has passed stays passed during the window, so a latch that can only be set records the edge position at the end of the window. Even taps rise and odd taps fall as the edge passes, so even bits are set by an NMOS stack and read from the forward inverter, and odd bits are set by a PMOS stack and read from the store node, which gives a thermometer from q0 with no extra gates. The odd bits' forward inverter is skewed to a low threshold (one RVT fin against two LVT fins), so a rising set turns the keeper over early. The set devices on the taps (eight fins) also set the step.

The sign sampler is a falling-tap sampler on `ref_first_n`, which falls only once ref has won the arbiter, so a late resolution can only leave the sign at 0.

The reset needs both outputs high, the last tap switched and the window closed. Waiting for the last tap is deliberate: the start pulse is then always wider than the chain, so the strobe rises exactly once per measurement, whichever event comes first. The leading edge therefore always runs to the end of the chain, which the testbench uses to measure every tap delay.

## Saturation

When the lag exceeds the chain, the leading edge leaves the last tap before the lagging edge arrives, and that event samples the word, so it is all ones. The word is then ready shortly after the chain end instead of after the lagging edge. This was chosen over sampling only on the lagging edge because with ref leading by almost 2 ns the lagging edge would come just before the logic captures on the falling edge of ref. With the chain-end sample the word changes only in the first 130 ps or so after the smaller of lag and span has elapsed from the leading edge, for any error under half a period. The sign is right for any error under half a period because the arbiter holds which edge came first until the reset.

## Sync

While `sync` is high, `rst` is high and both armed nodes are held low. A ref edge that comes while `sync` is high cannot start a measurement, and the ref half only re-arms after ref has fallen, so the first measurement after a release is of the next ref edge and the first div edge. If the first div edge after the release comes more than half a period before the next ref edge, it is measured against that ref edge as a div lead, as in any phase detector.

## Timing for the logic

| Item | Value | Run |
|---|---|---|
| Lagging edge to last output edge (sample-to-stable), worst seed | 182 ps at slow and 125 C, 102 ps at fast and -40 C | `tdc` bench, `stable_ps`, run tdcS |

Capture the word on the falling edge of ref, as the logic does.

## Results

The figures come from `signoff sim signoff/sustileclock.toml tdc --corner tt,slow,fast -j 1` on the schematic, with eight mismatch seeds (15 mV on every FinFET, drawn per instance) and the worst seed printed, each corner at -40 and 125 C. Three runs are compared, each named by its `--out` folder under `build/signoff/`:

| Run | Cell | Measurement spacing |
|---|---|---|
| tdc-before | hand-written first version, 568 FinFETs, the same figures as the generated netlist it replaced (tt at -40 C, 255.41 ps either way) | 1.2 ns |
| tdc-cut | clocked-inverter samplers with an always-on keeper, 490 FinFETs | 1.2 ns |
| tdc-final | erase-and-set samplers, 463 FinFETs (this cell) | 1.5 ns |

All three have junction areas on every device: in the first the bench added them, in the others the cell carries them.

| Corner | Temp (C) | span_ps 568 | span_ps 490 | span_ps 463 | Worst seed 463 | step_ps 568 | step_ps 463 | step_max_ps 463 | dnl_lsb 463 | offset_ps 463 | power_uw 463 | CPU (s) 568 | CPU (s) 463 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 255.41 | 248.98 | 224.91 | 8 | 6.66 | 6.71 | 8.54 | 0.29 | 112.7 | 18.4 | 217 | 258 |
| tt | 125 | 295.33 | 292.19 | 258.66 | 8 | 7.80 | 7.97 | 10.18 | 0.29 | 122.7 | 19.7 | 194 | 165 |
| slow | -40 | 317.32 | 309.19 | 274.05 | 8 | 8.18 | 8.36 | 10.55 | 0.27 | 139.5 | 15.0 | 176 | 202 |
| slow | 125 | 374.60 | 356.33 | 327.92 | 8 | 9.57 | 9.88 | 12.74 | 0.29 | 154.6 | 15.8 | 205 | 188 |
| fast | -40 | 223.51 | 213.57 | 180.43 | 4 | 5.58 | 5.55 | 7.21 | 0.30 | 93.1 | 23.3 | 241 | 279 |
| fast | 125 | 246.30 | 246.69 | 217.38 | 8 | 6.54 | 6.62 | 8.55 | 0.30 | 105.4 | 24.7 | 189 | 236 |

The cell in this commit (twelve pad stages, the timed falling-tap window and the 2-fin phase detector, 478 FinFETs) spans 198.65 ps at fast and -40 C, 243.89 at fast and 125 C, 247.50 and 289.90 at tt, 301.46 and 356.47 at slow, worst of eight seeds (run tdcS and tdcS-slow). Sample-to-stable is 182.0 ps at slow and 125 C and 102.4 ps at fast and -40 C. The table below is from the earlier cells.

The specification's row is a span of at least 150 ps at every corner and both temperatures. The worst seed meets it with 30 ps to spare at fast and -40 C, and with 10 ps over the 170 ps aimed at. The span fell by 43 ps there because the sampling path (strobe, erase pulse and set window, eleven stage delays) is longer than the six-stage pad. The whole three-corner run took 20.4 CPU-minutes on the 568-FinFET cell at 1.2 ns spacing and 22.1 CPU-minutes on the 463-FinFET cell at 1.5 ns, whose transients are 18% longer.

The earlier figures without junction areas (step 5.04 ps and span 191.45 ps at fast and -40 C, 8.47 ps at slow and 125 C) were 10 to 15% faster. The junction areas slowed the chain, which added span, so the chain was not resized for them.

Every seed draws its own offsets, and the figures move from seed to seed. At fast and -40 C the eight spans run from 180.4 to 194.6 ps and the mean steps from 5.51 to 5.61 ps (run tdc-final, the `seed N:` lines).

## Transfer

The loop sees the TDC through its word against lag, so the bench also sweeps seed 1 in two windows of six steps each, one around zero lag and one around the lock lag (20 ones), with lags half a step apart. The lock window is placed from seed 1's word at +90 ps. Every code edge is taken halfway between the two lags around it, so each edge is placed to within a quarter of a step and each bin to within half a step. The bench prints every measured point and edge and these figures:

| Figure | Meaning | Row of the project |
|---|---|---|
| `missing_codes` | codes of the logic's error skipped between two adjacent lags, the jump at the sign's flip excepted | at most 0 |
| `widest_bin_taps`, `widest_bin_ps` | widest bin in either window, over the mean tap delay | at most 1.5 |
| `mean_bin_ps` | mean of the bins, those that touch the sign's flip excepted | |
| `zero_ones` | ones of the word on either side of the sign's flip | at most 3 |
| `zero_jump_codes` | jump of the logic's error across the sign's flip | at most 4 |
| `sign_flip_ps` | lag at which the sign turns to 1 | |
| `lock_bin_ps`, `lock_codes_per_bin` | mean bin and codes a bin in the lock window, which the loop model takes | |

Seed 1 of the cell in this commit, from `signoff sim signoff/sustileclock.toml tdc --corner tt,fast` and `--corner slow` on the schematic (runs tdcS and tdcS-slow under `build/exp/`):

| Corner | Temp (C) | Mean step (ps) | Widest bin (steps) | Mean bin (ps) | Missing codes | Zero-lag ones | Jump across zero | Sign flip (ps) | Bin near lock (ps) | Codes a bin near lock | Bench CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 6.69 | 1.03 | 6.25 | 0 | 2 | 4 | +1.6 | 5.96 | 1.00 | 617 |
| tt | 125 | 7.96 | 1.50 | 7.40 | 0 | 2 | 4 | +1.9 | 7.86 | 1.00 | 497 |
| slow | -40 | 8.33 | 1.52 | 6.71 | 0 | 2 | 4 | +2.1 | 7.43 | 1.00 | 558 |
| slow | 125 | 9.86 | 1.50 | 9.15 | 0 | 2 | 4 | +2.5 | 9.74 | 1.00 | 530 |
| fast | -40 | 5.54 | 1.53 | 5.51 | 0 | 2 | 4 | +1.3 | 6.00 | 1.00 | 678 |
| fast | 125 | 6.61 | 1.51 | 5.46 | 0 | 3 | 6 | +1.6 | 5.44 | 1.00 | 573 |

Every code is present and the bins near lock are one step on average at every corner, so the loop sees one code a step. The widest bins read 1.5 steps, which with edges placed to a quarter of a step means somewhere between one and two steps. They are the bins on either side of the sign's flip at slow, -40 C and fast, 125 C, and at fast the bins near lock alternate between about a half and one and a half steps, because the two kinds of sampler do not balance exactly at the temperature ends. The widest-bin row and, at fast and 125 C, the zero-jump row are listed in `signoff/pending`.

The sweep adds 27 measurements, about 5 CPU-minutes a corner and temperature. `make tdc-sweep` runs the same measurement at a quarter step over the whole span, from three steps of div lead to one step past saturation, for every seed, corner and temperature end, and writes its table, failures included, to the sweep table beside this note, with each row in its record (`tdc_sweep_rows.json`). Its 48 transients took 15.6 to 59.1 minutes each, 1,379 CPU-minutes in all, on an 8-core machine beside the CI run at the lowest priority. The table on commit fbc6596 was measured from those kept transients after the window split was mended (see Design failures).

| Corner | Temp (C) | Widest bin over mean bin, 8 seeds | Widest bin (ps) | Jump across zero (codes) | Zero-lag ones | Sign flip (ps) |
|---|---|---|---|---|---|---|
| tt | -40 | 1.55 to 1.90 | 11.74 | 3 to 4 | 2 | -0.88 to +2.47 |
| tt | 125 | 1.57 to 1.63 | 12.14 | 4 to 5 | 2 to 3 | -1.03 to +3.00 |
| slow | -40 | 1.34 to 2.20 | 16.89 | 2 to 4 | 1 to 2 | -1.16 to +3.23 |
| slow | 125 | 1.57 to 1.84 | 17.23 | 4 | 2 | -1.33 to +3.83 |
| fast | -40 | 1.32 to 1.80 | 9.69 | 4 | 2 | -0.81 to +0.77 |
| fast | 125 | 1.55 to 1.81 | 11.57 | 4 to 6 | 2 to 3 | -0.83 to +2.49 |

No run has a missing code or a code that goes back, and the zero-lag word holds at most 3 ones in every run. Over the whole span the widest bin exceeds 1.5 mean bins in 45 of the 48 runs, so the two windows of seed 1 in CI understate it: the bins alternate between about a half and one and a half steps through the whole chain, and a few reach two steps. The jump across zero exceeds 4 codes in three runs (fast, 125 C, seeds 1 and 8, and tt, 125 C, seed 1). Both rows stay in `signoff/pending` with these figures. Each edge is placed to within a quarter step and each bin to within half a step.

## How the testbench measures

Each seed runs one transient. `ref`, `div` and `sync` come from ideal sources through 200 ohm and two logic inverters each (`INVx1_ASAP7_75t_R`), and every output drives one such inverter. Seed 1 measures four phase errors (-400, +90, -90 and +400 ps) and the other seeds two (+90 and -90 ps). For each measurement the bench reads the crossing time of every tap after the leading edge and the word at the falling edge of ref. The word at a known lag bounds the sampling offset to one tap interval, and the span is the delay of the last tap less that offset. The printed span uses the bound that gives the smaller span. The step figures come from the tap delays, and the saturated measurements of seed 1 check that the word is all ones with the right sign. The bench prints each seed's span and mean step as it goes.

Measurements are 1.5 ns apart rather than at 250 MHz. The reset wave of a measurement at slow and 125 C ends about 1.2 ns after its leading edge, so the next measurement must not start sooner. The word should not depend on the spacing otherwise, but it does in one case (see the known weaknesses). The capture check runs at 250 MHz. Each measurement costs about 10 s of CPU on this netlist, so only seed 1 is swept against lag in CI (see Transfer). The first two measurements of a sweep, one with each edge leading, are dropped, because the first word with div leading read one more one than the same lag later in the run (fast, 125 C).

The transient uses `method=trap chgtol=1e-16 abstol=1e-9` and a step bound of 4 ps, halved and run again after a time-step failure. The bench's own runs lift the bound between measurements where the TDC is quiet and solve with KLU (see CPU of the bench). The other benches that run the TDC and `make tdc-sweep` keep the bound everywhere.

## CPU of the bench

Each corner and temperature runs 46 measurements in 9 transients: four lags for seed 1, two for each other seed, and 28 for the transfer (26 lags and the two dropped ones). A measurement costs about 2,200 Newton iterations at tt, -40 C, and the start-up before the first edge about half of that. Device evaluation takes 83% of the time. The split of one measurement below was read from ngspice's counters on the first 9.7 ns of seed 1's transfer deck of the CI run on commit ea2853c (schematic, tt, -40 C):

| Part of a measurement, after its leading edge | Newton iterations | Share |
|---|---|---|
| 0 to 0.1 ns: input edges and pad | 180 | 8% |
| 0.1 to 0.4 ns: chain and sampling | 760 | 34% |
| 0.4 to 0.5 ns | 120 | 5% |
| 0.5 to 0.9 ns: reset wave and input falls | 760 | 34% |
| 0.9 to 1.5 ns: quiet, every step at the 4 ps bound | 410 | 18% |

Only the quiet part can be cut without moving the figures, so the bench now lifts the step bound there. Seed 1 runs with the bound everywhere, and its supply current gives the settling time: the longest time from the end of a measurement's last input fall until the TDC's supply current stays within 2% of its peak. Every later run lifts the bound from 100 ps past that time to 50 ps before the next input edge. ngspice takes no step bound that changes in time, so the deck gives no `tmax`, which makes `tstep` (4 ps) the bound, stops at each end of a quiet phase, and sets `nostepsizelimit` for the phase, which ngspice reads again at each `resume`. A time-step failure runs the seed again with the bound everywhere. The bench's runs also solve with KLU.

| Corner | Temp (C) | Settling (ps) | CPU (s), CI run on ea2853c | CPU (s), this branch | Largest change of a figure |
|---|---|---|---|---|---|
| tt | -40 | 52 | 358.6 | 323.5 | stable_ps +0.2 ps |
| tt | 125 | 209 | 299.7 | 267.9 | step_max_ps +0.02 ps |
| slow | -40 | 281 | 337.9 | 282.5 | stable_ps -0.5 ps |
| slow | 125 | 467 | 321.7 | 265.1 | step_max_ps -0.001 ps |
| fast | -40 | 0 | 374.0 | 340.9 | stable_ps -2.3 ps, widest_bin_ps -0.12 ps (1.53 to 1.51 steps) |
| fast | 125 | 23 | 333.7 | 265.5 | stable_ps +0.7 ps |
| all | | | 2,026 (33.8 min) | 1,745 (29.1 min) | |

The right-hand CPU figures are from `signoff sim signoff/sustileclock.toml tdc --corner tt -j 1` and the same at slow and fast on commit 092183f, schematic, runs `build/tdc-cpu-tt`, `build/tdc-cpu-slow` and `build/tdc-cpu-fast` of branch tdc-cpu (tt at 125 C ran on 07b0a61, which lacks only the check that quiet phases do not overlap). Every word of every seed and of seed 1's transfer is the same as in the CI run, and no code edge moved by more than 0.12 ps (0.02 steps). The CPU of one deck varied by 15 to 25% from run to run on this machine under the load of other runs, so compare the runs of one machine. At tt the unchanged bench (commit ea2853c, run `build/tdc-base-tt`) and this branch ran one after the other on the same machine:

| Run | CPU (s), -40 C | CPU (s), 125 C | Both |
|---|---|---|---|
| tdc-base-tt, commit ea2853c | 384.4 | 276.4 | 660.8 |
| tdc-cpu-tt, this branch | 323.5 | 267.9 | 591.4 (0.89) |
| tdc-cpu-tt2, this branch, run again | 271.1 | 260.5 | 531.6 (0.80) |

The cut is about 14% against the CI run, and 11 to 20% at tt against the unchanged bench on one machine, not the 40% that 2 cores in 120 minutes would need from this bench. The other changes below were measured on the same 9.7 ns piece and left out, because each moves the figures or gains nothing:

| Change | Newton iterations | Tap delays | Words of 6 lags |
|---|---|---|---|
| KLU (kept) | -0.5%, and 40% less time to factor and solve | within 0.11 ps | same |
| Step bound 10 ps everywhere | -8.5% | within 0.4 ps, measured lag by 0.7 ps | 3 read one more |
| Step bound 10 ps, with a 41 GHz sine on a spare capacitor near the edges | -1.7% | within 0.9 ps | 3 read one more |
| `trtol=10` | -16% | +1 to +3 ps | 1 reads one more |
| `trtol=14` or `reltol=2e-3` | -31 to -32% | +3 to +5 ps | 1 reads one more |
| `bypass=1`, `itl4=30` or `vntol=1e-5` | 0 to -1% | within 0.2 ps | same |
| Operating point in place of `uic` | | ngspice returns NaN and stops | |
| Start from a saved quiet state (seed 2) | -9.5% of the run | first measurement +3.4 ps | same |
| Seed 1's span lags and windows in one run, paused to place the windows (tt, 125 C) | saves a start-up and both dropped measurements | | the first window lag, after the +400 ps one, read one one fewer: a code that goes back |

With one dropped measurement kept after the +400 ps lag, that run would save about 3%, too little for driving ngspice through a pipe in CI.

The first measurement of every run carries its start-up, so the start-up cannot be shortened either. A cut to about 60% would need fewer measurements (narrower windows, or fewer lags a seed) or a looser time-step control, and either moves the rows.

## Capture check

`make tdc-capture` runs the cell at 250 MHz without mismatch at slow (ss, 0.665 V, 125 C) and fast (ff, 0.735 V, -40 C). The corner `hot` (ff, 0.735 V, 125 C), where leakage is highest, is run by `checks/tdc_capture.py slow fast hot`. The errors are -1.9 ns, -5 ps, +5 ps, +150 ps, +260 ps and +1.9 ns, and `div` stays high for 0.65 ns only, as the divider's output does for one prescaler cycle at 5.75 GHz. The check prints the margin from every change of the word to the nearest falling edge of ref, and fails when an output is between the rails at a capture, when a sign is wrong (errors above 20 ps) or when a margin is under 100 ps. The first falling edge of ref belongs to the short pulse before the release of sync, so the margin of the -5 ps row is to that edge. The table is from the 463-FinFET cell and took 4.2 CPU-minutes for the three corners.

| Corner | Lag (ps) | Ones | Sign | Word changes | Last change after lagging edge (ps) | Margin to a capture edge (ps) |
|---|---|---|---|---|---|---|
| slow | -5 | 5 | 0 | 5 | 155 | 467 |
| slow | -1900 | 40 | 0 | 45 | -1322 | 609 |
| slow | +5 | 7 | 0 | 47 | 167 | 1829 |
| slow | +150 | 19 | 1 | 27 | 146 | 1705 |
| slow | +260 | 31 | 1 | 52 | 149 | 1592 |
| slow | +1900 | 40 | 1 | 73 | -1308 | 1409 |
| fast | -5 | 6 | 0 | 6 | 89 | 408 |
| fast | -1900 | 40 | 0 | 46 | -1564 | 397 |
| fast | +5 | 7 | 0 | 47 | 93 | 1902 |
| fast | +150 | 33 | 1 | 41 | 93 | 1757 |
| fast | +260 | 40 | 1 | 75 | 75 | 1665 |
| fast | +1900 | 40 | 1 | 82 | -1561 | 1661 |
| hot | -5 | 6 | 0 | 6 | 103 | 417 |
| hot | -1900 | 40 | 0 | 46 | -1512 | 443 |
| hot | +5 | 7 | 0 | 47 | 107 | 1888 |
| hot | +150 | 27 | 1 | 35 | 98 | 1752 |
| hot | +260 | 40 | 1 | 69 | 96 | 1645 |
| hot | +1900 | 40 | 1 | 82 | -1502 | 1602 |

The word changes more often than before because every set bit is erased and set again in each measurement. Every change still falls within about 170 ps of the lagging edge, or of the chain end when the lag exceeds the span.

With ref leading by 5 ps the sign reads 0 at every corner. A run of the same check at fast with errors of -20, -10, +10, +20, +40 and +60 ps (not part of the make target) read 9, 7, 7, 9, 13 and 17 ones with signs 0, 0, 1, 1, 1 and 1, so the sign changes between +5 and +10 ps.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| `dn` fell when div fell before the reset | The first phase detector formed the output as armed AND input | The output node is now pulled low by the edge and held until the armed node is cleared |
| Armed node rose to 0.22 V after a sync release with ref high | Charge sharing from the node between the two series PMOS | The input PMOS sits next to the armed node |
| Window never opened | Three 1-fin delay stages gave a 12 ps pulse that the 4-fin drivers could not pass | Longer delay lines and 12 to 16-fin drivers |
| Samplers never wrote | An always-on 1-fin keeper beat a two-high 1-fin writer at every corner | The keeper was switched off while the window was open (10-FinFET sampler) |
| Outputs stuck at 0.6 V | A half keeper held only one level | A full keeper |
| Bubbles at even bits | The PMOS writer of odd bits was slower than the NMOS writer of even bits | PMOS writer devices of 4 and 3 fins |
| First measurement after sync paired the wrong edges | The bench sent a div edge 3 ns before the next ref edge | The bench sends the first div edge within half a period of the next ref edge |
| Chain taps chaotic in the first measurement at slow | The chain was still settling from the initial conditions | The first measurement waits until the chain has settled |
| ngspice time-step failures | Steps of 20 ps before an edge on this netlist | A 4 ps step bound with a retry at a smaller bound |
| Six-FinFET samplers never cleared (fast, -40 C) | Set-only latches were cleared through their keepers from a pulsed rail. An NMOS keeper lifts the store only to vdd less a threshold and a PMOS keeper lowers it only to 0.37 V, so the forward inverters did not flip, and a 15 to 25 ps pulse could not swing a rail that charges 21 stores | A separate erase device in every sampler, driven from a gate-only erase line |
| Bits stuck with an always-on keeper (490-FinFET version, fast, -40 C: bits 3, 9 and 13 of seed 1 and bits 1, 3 and 26 of seed 2) | In a five-stage window the writer could not pull the store past the forward inverter's threshold against the keeper. Bit 3 of seed 1, whose store carries the output load, reached only 0.41 V | A seven-stage window, and the odd bits' forward inverter skewed to a low threshold |
| Zero-error word of 25 ones and a span of 151 ps at fast, -40 C (first erase-and-set version) | 1-fin delay stages each drove a 20 to 24-fin gate, which made the sampling path 50 ps longer, and 6-fin set devices loaded the taps less than the writers had (step 4.99 ps) | 3-fin delay stages where a gate is driven, and 8-fin set devices |
| Bit 34 of seed 1 stayed 1 (fast, -40 C) | An erase pulse of three stage delays lasted 20 ps and lifted the store to 0.46 V only | Erase for five stage delays, 3-fin erase devices |
| Sign read 1 with div leading by 5 ps (all three capture corners) | A set-only sign sampler on `div_first_n`, which starts high and falls once div has won, was set while the arbiter resolved | The sign sampler reads `ref_first_n`, which falls only once ref has won |
| Bench failed at slow, 125 C, seed 5: tap delays not increasing | With measurements 1.2 ns apart, the reset wave of the previous measurement ended 5 ps before the next leading edge (11 ps on the 490-FinFET cell) | Measurements 1.5 ns apart |
| First sample after a re-alignment saturated at the late end of the window (divider bench, CI run on commit f2d5885: +40 steps at fast, -40 C and +32 at tt, -40 C, N = 12) | The hand-written cell locks at about 13 steps of reference lead in place of 18, so the divider's fixed latency, centred for the old cell, now leaves the window about 5 steps late | Open and listed (realign-window). Four more pad stages (8 FinFETs) or a shorter divider latency would centre it again; the search decides such a window by its drift meanwhile |
| Bins two steps wide, odd counts only (tt, 25 C: bins of 12 to 14 ps on 7.3 ps taps) | The falling-tap samplers decided about half a step later than the rising-tap ones, so each falling tap was caught together with the rising tap after it | `window_n` closes about half a step after `window`: a 2-fin always-on pass gate from `window_drive_n` with a 3-fin inverter from `window` beside it. Tried first and recorded: a 16 to 40-fin inverter from `window` alone (even bins wide in place of odd ones, a stage too late); the pass gate cut from 6 to 3 and 2 fins (one-step bins near zero lag, but two-step bins in the lock window, where about twenty samplers set at once and load the weak pass gate); a 6 or 12-fin inverter beside the 2-fin pass gate (even bins 10 ps wide at tt) |
| Word flat near zero lag: 6 or 7 ones from -14 to +2 ps, a jump of 12 codes across zero | The six-stage pad was about six steps shorter than the sampling path, and the start and strobe gates slowed when both of their inputs switched together | Twelve pad stages, and 2-fin latched-node pull-downs and `up`/`dn` inverters |
| The first whole-span sweep failed its analysis in 5 of its first 8 runs ("the sign changes 0 times", "fewer than two code edges in the lock window") | The lags are measured from the edges and scatter by about half a ps, so at a quarter step the smallest spacing fell below half the planned one, and a split at twice the smallest spacing broke the single window into many | Windows split at twice the median spacing, which keeps the bench's two windows apart and a sweep whole. The sweep measures a row from the kept transient of the same netlist and deck, so the mended analysis did not cost the 1,379 CPU-minutes again |

## Known weaknesses

The cell has 478 FinFETs, of which the samplers hold 287 (seven each). A sampler with fewer devices either loaded the chain through a pass gate, which couples each sampler's old state back onto its tap, or cleared its latch through a threshold-dependent path (see the failures above).

The balance of the two sampler kinds moves with the number of samplers that set at once, so it is set for the lock window, where the loop runs. The bins near zero lag and at the temperature ends are within the figures of the transfer table, not exactly one step.

The word depended on the measurement spacing in one case. At fast and -40 C, seed 4 read 21 ones at -90 ps with measurements 1.2 ns apart and 23 ones with 1.5 ns, with the same tap delays. A probe of that seed showed the cause: with 1.2 ns spacing ref fell 0.58 ns after its rise, soon after the reset, and the armed node rose and switched off the 1-fin hold device while `up_n` was at 0.55 V. `up_n` then fell 6 ps sooner at the next ref edge, and the window closed 6 ps sooner. At 250 MHz the latched node is fully charged unless an input falls shortly after the reset, which happens only for errors near half a period (the time needed was not measured). The 1.5 ns spacing gives the full charge, like the loop. A larger hold device, or a reset that waits for both inputs to fall, would remove the dependence. The 568 and 490-FinFET runs used the 1.2 ns spacing and are affected in the same way.

The latched nodes (`up_n`, `dn_n`) float high after the reset re-arms their half. In the hot capture run of the 568-FinFET cell, whose phase detector is the same, `dn_n` settled near 0.5 V over a 4 ns float, above the 0.35 V threshold of the next inverter. That margin is not checked with mismatch.

The power at fast rose from 14 to 16 uW to 23 to 25 uW, because every set bit is erased and set again in each measurement.

One step of the worst seed at slow and 125 C is 12.7 ps, although the mean step there is 9.9 ps.

Each run of the bench takes 265 to 341 s of CPU for eight seeds and the transfer at one corner and temperature (see CPU of the bench).
