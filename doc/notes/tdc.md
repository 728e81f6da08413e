# Flash TDC

The TDC measures the time between the rising edges of `ref` and `div` with a 40-stage inverter chain. Whichever edge comes first starts the chain, and the taps are sampled when the other edge arrives or when the leading edge leaves the end of the chain, whichever is first. The cell is `cells/tdc.sp`, written by hand. The chain stage and the two samplers are subcircuits in the same file, instanced 40 times (41 samplers with the sign). Each of them declares its threshold offsets as parameters (dvt...) on its `.subckt` line, and the testbench's mismatch pass draws a separate set for every instance line. The cell holds 490 FinFETs, against 568 in the first version.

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

The first of `up` and `dn` starts the chain through a NOR gate and six pad inverters. The pad delays the chain by part of the sampling path's delay, so a phase error of zero gives a word of one to three ones.

The strobe goes high when both `up` and `dn` are high or when the last tap has switched. Its rising edge opens a window of seven inverter delays (about 40 ps at typical). Each sampler is a clocked inverter (two high, three and four fins) that writes a static latch. The latch's keeper is a minimum RVT inverter that stays on, and the writer overpowers it within the window. The word is the state of the taps when the window closes. Even taps rise and odd taps fall as the edge passes, so even bits are taken from the latch's forward inverter and odd bits from its store node, which gives a thermometer from q0 with no extra gates. The odd bits' store is also their output, so it carries the logic's load. Their forward inverter is skewed to a low threshold (one RVT fin against two LVT fins), so a rising write turns the keeper over early.

The reset needs both outputs high, the last tap switched and the window closed. Waiting for the last tap is deliberate: the start pulse is then always wider than the chain, so the strobe rises exactly once per measurement, whichever event comes first. The leading edge therefore always runs to the end of the chain, which the testbench uses to measure every tap delay.

## Saturation

When the lag exceeds the chain, the leading edge leaves the last tap before the lagging edge arrives, and that event samples the word, so it is all ones. The word is then ready shortly after the chain end instead of after the lagging edge. This was chosen over sampling only on the lagging edge because with ref leading by almost 2 ns the lagging edge would come just before the logic captures on the falling edge of ref. With the chain-end sample the word changes only in the first 130 ps or so after the smaller of lag and span has elapsed from the leading edge, for any error under half a period. The sign is right for any error under half a period because the arbiter holds which edge came first until the reset.

## Sync

While `sync` is high, `rst` is high and both armed nodes are held low. A ref edge that comes while `sync` is high cannot start a measurement, and the ref half only re-arms after ref has fallen, so the first measurement after a release is of the next ref edge and the first div edge. If the first div edge after the release comes more than half a period before the next ref edge, it is measured against that ref edge as a div lead, as in any phase detector.

## Timing for the logic

| Item | Value | Run |
|---|---|---|
| Lagging edge to last output edge (sample-to-stable), worst seed | 136 ps at slow and 125 C, 83 ps at fast and -40 C | `tdc` bench, `stable_ps`, run tdc-cut |

Capture the word on the falling edge of ref, as the logic does.

## Results

The figures come from `signoff sim signoff/sustileclock.toml tdc --corner tt,slow,fast -j 1` on the schematic, with eight mismatch seeds (15 mV on every FinFET, drawn per instance) and the worst seed printed, each corner at -40 and 125 C. The run before the cut (`--out build/signoff/tdc-before`) is the hand-written 568-FinFET cell, which gives the same figures as the generated netlist it replaced (tt at -40 C, 255.41 ps either way). The run after it (`--out build/signoff/tdc-cut`) is the 490-FinFET cell. Both have junction areas on every device: in the first the bench added them, in the second the cell carries them.

| Corner | Temp (C) | Cell | span_ps | Worst seed | step_ps | step_max_ps | dnl_lsb | offset_ps | stable_ps | power_uw | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 568 | 255.41 | 8 | 6.66 | 8.17 | 0.22 | 72.0 | 94 | 11.9 | 217 |
| tt | -40 | 490 | 248.98 | 8 | 6.67 | 8.13 | 0.22 | 82.7 | 101 | 13.5 | 181 |
| tt | 125 | 568 | 295.33 | 4 | 7.80 | 9.68 | 0.24 | 82.9 | 117 | 13.0 | 194 |
| tt | 125 | 490 | 292.19 | 8 | 7.80 | 9.72 | 0.25 | 93.9 | 119 | 13.5 | 150 |
| slow | -40 | 568 | 317.32 | 8 | 8.18 | 10.03 | 0.22 | 96.4 | 126 | 9.5 | 176 |
| slow | -40 | 490 | 309.19 | 8 | 8.19 | 10.02 | 0.22 | 99.4 | 123 | 11.2 | 151 |
| slow | 125 | 568 | 374.60 | 8 | 9.57 | 11.84 | 0.24 | 106.3 | 138 | 10.6 | 205 |
| slow | 125 | 490 | 356.33 | 8 | 9.58 | 11.89 | 0.24 | 117.0 | 136 | 10.7 | 144 |
| fast | -40 | 568 | 223.51 | 8 | 5.58 | 6.88 | 0.23 | 58.9 | 79 | 13.9 | 241 |
| fast | -40 | 490 | 213.57 | 7 | 5.58 | 6.89 | 0.24 | 69.7 | 83 | 16.3 | 211 |
| fast | 125 | 568 | 246.30 | 8 | 6.54 | 8.12 | 0.24 | 67.8 | 89 | 16.1 | 189 |
| fast | 125 | 490 | 246.69 | 8 | 6.55 | 8.24 | 0.26 | 75.9 | 93 | 17.8 | 186 |

The specification's row is a span of at least 150 ps at every corner and both temperatures, which the worst seed meets with 64 ps to spare at fast and -40 C. The cut costs about 10 ps of span there, because the window is two stages longer and the pad was not lengthened to match. The whole three-corner run took 20.4 CPU-minutes before the cut and 17.0 after it.

The earlier figures without junction areas (step 5.04 ps and span 191.45 ps at fast and -40 C, 8.47 ps at slow and 125 C) were 10 to 15% faster. The junction areas slowed the chain, which added span, so the sizes were kept.

Every seed draws its own offsets, and the figures move from seed to seed. At fast and -40 C the eight spans run from 213.6 to 220.6 ps and the mean steps from 5.54 to 5.61 ps (run tdc-cut, the `seed N:` lines).

## How the testbench measures

Each seed runs one transient. `ref`, `div` and `sync` come from ideal sources through 200 ohm and two logic inverters each (`INVx1_ASAP7_75t_R`), and every output drives one such inverter. Seed 1 measures four phase errors (-400, +90, -90 and +400 ps) and the other seeds two (+90 and -90 ps). For each measurement the bench reads the crossing time of every tap after the leading edge and the word at the falling edge of ref. The word at a known lag bounds the sampling offset to one tap interval, and the span is the delay of the last tap less that offset. The printed span uses the bound that gives the smaller span. The step figures come from the tap delays, and the saturated measurements of seed 1 check that the word is all ones with the right sign. The bench prints each seed's span and mean step as it goes.

Measurements are 1.2 ns apart rather than at 250 MHz. Nothing in the word depends on the spacing except leakage on the dynamic nodes, which the capture check covers at 250 MHz. A sweep of many lags for each seed was not run because each measurement costs about 10 s of CPU on this netlist.

The transient uses `method=trap chgtol=1e-16 abstol=1e-9` and a step bound of 4 ps, halved and run again after a time-step failure.

## Capture check

`make tdc-capture` runs the cell at 250 MHz without mismatch at slow (ss, 0.665 V, 125 C) and fast (ff, 0.735 V, -40 C). The corner `hot` (ff, 0.735 V, 125 C), where leakage is highest, is run by `checks/tdc_capture.py slow fast hot`. The errors are -1.9 ns, -5 ps, +5 ps, +150 ps, +260 ps and +1.9 ns, and `div` stays high for 0.65 ns only, as the divider's output does for one prescaler cycle at 5.75 GHz. The check prints the margin from every change of the word to the nearest falling edge of ref, and fails when an output is between the rails at a capture, when a sign is wrong (errors above 20 ps) or when a margin is under 100 ps. The first falling edge of ref belongs to the short pulse before the release of sync, so the margin of the -5 ps row is to that edge. The table is from the 490-FinFET cell. It took 5.1 CPU-minutes for the three corners.

| Corner | Lag (ps) | Ones | Sign | Word changes | Last change after lagging edge (ps) | Margin to a capture edge (ps) |
|---|---|---|---|---|---|---|
| slow | -5 | 1 | 1 | 21 | 123 | 412 |
| slow | -1900 | 40 | 0 | 40 | -1360 | 626 |
| slow | +5 | 3 | 1 | 42 | 139 | 1857 |
| slow | +150 | 15 | 1 | 12 | 123 | 1728 |
| slow | +260 | 27 | 1 | 12 | 125 | 1616 |
| slow | +1900 | 40 | 1 | 13 | -1358 | 1459 |
| fast | -5 | 3 | 0 | 34 | 78 | 381 |
| fast | -1900 | 40 | 0 | 37 | -1585 | 412 |
| fast | +5 | 2 | 1 | 41 | 62 | 1934 |
| fast | +150 | 28 | 1 | 26 | 88 | 1763 |
| fast | +260 | 40 | 1 | 12 | 52 | 1688 |
| fast | +1900 | 40 | 1 | 0 | nan | inf |
| hot | -5 | 2 | 0 | 24 | 79 | 385 |
| hot | -1900 | 40 | 0 | 38 | -1540 | 457 |
| hot | +5 | 3 | 1 | 42 | 91 | 1905 |
| hot | +150 | 23 | 1 | 20 | 86 | 1765 |
| hot | +260 | 40 | 1 | 17 | 80 | 1660 |
| hot | +1900 | 40 | 1 | 0 | nan | inf |

At slow the -5 ps row reads sign 1. An error that small is inside the arbiter's resolution, and the word has one 1, so the logic's error differs by two codes between the signs.

With div leading by 1.9 ns the word changes 626 ps (slow) and 412 ps (fast) after the previous falling edge of ref, and 1.4 to 1.6 ns before the lagging ref edge, because the chain end samples it.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| `dn` fell when div fell before the reset | The first phase detector formed the output as armed AND input | The output node is now pulled low by the edge and held until the armed node is cleared |
| Armed node rose to 0.22 V after a sync release with ref high | Charge sharing from the node between the two series PMOS | The input PMOS sits next to the armed node |
| Window never opened | Three 1-fin delay stages gave a 12 ps pulse that the 4-fin drivers could not pass | Five delay stages and 12 to 16-fin drivers |
| Samplers never wrote | An always-on 1-fin keeper beat a two-high 1-fin writer at every corner | The keeper was switched off while the window was open (10-FinFET sampler) |
| Outputs stuck at 0.6 V | A half keeper held only one level | A full keeper |
| Bubbles at even bits | The PMOS writer of odd bits was slower than the NMOS writer of even bits | PMOS writer devices of 4 and 3 fins |
| First measurement after sync paired the wrong edges | The bench sent a div edge 3 ns before the next ref edge | The bench sends the first div edge within half a period of the next ref edge |
| Chain taps chaotic in the first measurement at slow | The chain was still settling from the initial conditions | The first measurement waits until the chain has settled |
| ngspice time-step failures | Steps of 20 ps before an edge on this netlist | A 4 ps step bound with a retry at a smaller bound |
| Six-FinFET samplers never cleared (fast, -40 C, one seed) | Set-only latches were cleared through their keepers from a pulsed rail. An NMOS keeper lifts the store only to vdd less a threshold and a PMOS keeper lowers it only to 0.37 V, so the forward inverters did not flip, and a 15 to 25 ps pulse could not swing a rail that charges 21 stores | Dropped. An erase that does not rely on a threshold needs a device in every sampler and an erase pulse with its own timing, which saves less than an always-on keeper |
| Bits stuck with an always-on keeper (fast, -40 C: bits 3, 9 and 13 of seed 1 and bits 1, 3 and 26 of seed 2) | In the five-stage window the writer could not pull the store past the forward inverter's threshold against the keeper. Bit 3 of seed 1, whose store carries the output load, reached only 0.41 V | A seven-stage window, and the odd bits' forward inverter skewed to a low threshold |

## Known weaknesses

The cell has 490 FinFETs. The samplers still hold 328 of them (eight each), because a sampler with fewer devices either loaded the chain through a pass gate, which couples each sampler's old state back onto its tap, or cleared its latch through a threshold-dependent path.

The window is two stages longer than the pad, so the zero-error word grew by one to two ones and the span at fast and -40 C fell from 223.5 to 213.6 ps. Two more pad stages would win it back for four FinFETs.

After the reset re-arms a half of the phase detector, its latched node (`up_n`, `dn_n`) floats high until the next edge. In the hot capture run of the 568-FinFET cell, whose phase detector is unchanged, `dn_n` settled near 0.5 V over a 4 ns float and stayed there, above the 0.35 V threshold of the next inverter. The hot capture case passes, but that margin is not checked with mismatch. A keeper on that level would have to be overpowered by the firing edge, which slows it, so none was added.

One step of the worst seed at slow and 125 C is 11.9 ps, although the mean step there is 9.6 ps.

Each run of the bench takes 144 to 211 s of CPU for eight seeds at one corner and temperature.
