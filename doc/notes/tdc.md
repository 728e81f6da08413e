# Flash TDC

The TDC measures the time between the rising edges of `ref` and `div` with a 40-stage inverter chain. Whichever edge comes first starts the chain, and the taps are sampled when the other edge arrives or when the leading edge leaves the end of the chain, whichever is first. The cell is `cells/tdc.sp`, written by hand. The chain stage and the samplers are subcircuits in the same file, instanced 40 times, and each declares threshold-offset parameters (dvt...) so that the testbench's mismatch pass draws a separate offset for every instance.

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

The first of `up` and `dn` starts the chain through a NOR gate and six pad inverters. The pad delays the chain by about as much as the sampling path takes, so a phase error of zero gives a word of one or two ones.

The strobe goes high when both `up` and `dn` are high or when the last tap has switched. Its rising edge opens a window of five inverter delays (about 30 ps at typical). Each sampler is a clocked inverter that writes a latch whose own feedback is switched off while the window is open, so the writer never fights a keeper. The word is the state of the taps when the window closes. Even taps rise and odd taps fall as the edge passes, so even bits are taken from the latch output and odd bits from its store node, which gives a thermometer from q0 with no extra gates.

The reset needs both outputs high, the last tap switched and the window closed. Waiting for the last tap is deliberate: the start pulse is then always wider than the chain, so the strobe rises exactly once per measurement, whichever event comes first. The leading edge therefore always runs to the end of the chain, which the testbench uses to measure every tap delay.

## Saturation

When the lag exceeds the chain, the leading edge leaves the last tap before the lagging edge arrives, and that event samples the word, so it is all ones. The word is then ready shortly after the chain end instead of after the lagging edge. This was chosen over sampling only on the lagging edge because with ref leading by almost 2 ns the lagging edge would come just before the logic captures on the falling edge of ref. With the chain-end sample the word changes only in the first 130 ps or so after the smaller of lag and span has elapsed from the leading edge, for any error under half a period. The sign is right for any error under half a period because the arbiter holds which edge came first until the reset.

## Sync

While `sync` is high, `rst` is high and both armed nodes are held low. A ref edge that comes while `sync` is high cannot start a measurement, and the ref half only re-arms after ref has fallen, so the first measurement after a release is of the next ref edge and the first div edge. If the first div edge after the release comes more than half a period before the next ref edge, it is measured against that ref edge as a div lead, as in any phase detector.

## Timing for the logic

| Item | Value | Run |
|---|---|---|
| Lagging edge to last output edge (sample-to-stable), worst seed | 123 ps at slow and 125 C, 69 ps at fast and -40 C | `tdc` bench, `stable_ps` |

Capture the word on the falling edge of ref, as the logic does.

## Results

Figures are from `signoff sim signoff/sustileclock.toml tdc` on the schematic, eight mismatch seeds (15 mV), worst seed printed, each corner at -40 and 125 C.

| Corner | Temp (C) | span_ps | step_ps | step_max_ps | dnl_lsb | stable_ps | power_uw | bubbles_max | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 232.0 | 5.93 | 7.40 | | | | 1 | 186 |
| tt | 125 | 271.7 | 7.00 | 8.80 | 0.25 | 90 | | 0 | 165 |
| fast | -40 | 191.5 | 5.04 | 6.32 | 0.26 | 69 | 12.0 | 1 | 222 |
| fast | 125 | 233.0 | 5.95 | 7.60 | 0.27 | 74 | 13.4 | 0 | 192 |
| slow | -40 | 276.3 | 7.20 | 8.96 | 0.25 | 107 | 7.7 | 1 | 207 |
| slow | 125 | 325.6 | 8.47 | 10.62 | 0.26 | 123 | 8.6 | 0 | 196 |

The typical rows come from an earlier version of the bench that counted any bubble as a failure (seed 6 at -40 C had one at its boundary) and started the first measurement 0.4 ns earlier. Its power figure was computed differently and is left out. The cell was the same.

The specification's row is a span of at least 150 ps at every corner. The step target is about 4.5 ps at fast and under 10 ps at slow.

## How the testbench measures

Each seed runs one transient. `ref`, `div` and `sync` come from ideal sources through 200 ohm and two logic inverters each (`INVx1_ASAP7_75t_R`), and every output drives one such inverter. Seed 1 measures four phase errors (-400, +90, -90 and +400 ps) and the other seeds two (+90 and -90 ps). For each measurement the bench reads the crossing time of every tap after the leading edge and the word at the falling edge of ref. The word at a known lag bounds the sampling offset to one tap interval, and the span is the delay of the last tap less that offset. The printed span uses the bound that gives the smaller span. The step figures come from the tap delays, and the saturated measurements of seed 1 check that the word is all ones with the right sign.

Measurements are 1.2 ns apart rather than at 250 MHz. Nothing in the word depends on the spacing except leakage on the dynamic nodes, which the capture check covers at 250 MHz. A sweep of many lags for each seed was not run because each measurement costs about 10 s of CPU on this netlist.

The transient uses `method=trap chgtol=1e-16 abstol=1e-9` and a step bound of 4 ps, halved and run again after a time-step failure.

## Capture check

`make tdc-capture` runs the cell at slow (ss, 0.665 V, 125 C) and fast (ff, 0.735 V, -40 C) at 250 MHz without mismatch, with errors of -1.9 ns, -5 ps, +5 ps, +150 ps, +260 ps and +1.9 ns, and prints the margin from every change of the word to the nearest falling edge of ref. The check fails when an output is between the rails at a capture, when a sign is wrong (errors above 20 ps) or when a margin is under 100 ps. The first falling edge of ref belongs to the short pulse before the release of sync, so the margin of the -5 ps row is to that edge.

| Corner | Lag (ps) | Ones | Sign | Word changes | Last change after lagging edge (ps) | Margin to a capture edge (ps) |
|---|---|---|---|---|---|---|
| slow | -5 | 1 | 0 | 21 | 106 | 395 |
| slow | -1900 | 40 | 0 | 39 | -1437 | 559 |
| slow | +5 | 1 | 1 | 44 | 120 | 1875 |
| slow | +150 | 17 | 1 | 18 | 120 | 1731 |
| slow | +260 | 31 | 1 | 14 | 101 | 1640 |
| slow | +1900 | 40 | 1 | 9 | -1433 | 1534 |
| fast | -5 | 3 | 0 | 23 | 60 | 373 |
| fast | -1900 | 40 | 0 | 37 | -1628 | 370 |
| fast | +5 | 1 | 1 | 44 | 66 | 1929 |
| fast | +150 | 31 | 1 | 30 | 61 | 1789 |
| fast | +260 | 40 | 1 | 9 | 15 | 1726 |
| fast | +1900 | 40 | 1 | 0 | nan | inf |

With div leading by 1.9 ns the word changes 559 ps (slow) and 370 ps (fast) after the previous falling edge of ref, and 1.4 to 1.6 ns before the lagging ref edge, because the chain end samples it. The fast run needed the 2 ps step bound after a time-step failure at 4 ps. Each corner took about 2.5 to 5 minutes of CPU.

## Design failures met

| Failure | Cause | Fix |
|---|---|---|
| `dn` fell when div fell before the reset | The first phase detector formed the output as armed AND input | The output node is now pulled low by the edge and held until the armed node is cleared |
| Armed node rose to 0.22 V after a sync release with ref high | Charge sharing from the node between the two series PMOS | The input PMOS sits next to the armed node |
| Window never opened | Three 1-fin delay stages gave a 12 ps pulse that the 4-fin drivers could not pass | Five delay stages and 12 to 16-fin drivers |
| Samplers never wrote | An always-on 1-fin keeper beat a two-high 1-fin writer at every corner | The keeper is switched off while the window is open |
| Outputs stuck at 0.6 V | A half keeper held only one level | A full keeper, clocked with the window |
| Bubbles at even bits | The PMOS writer of odd bits was slower than the NMOS writer of even bits | PMOS writer devices of 4 and 3 fins |
| First measurement after sync paired the wrong edges | The bench sent a div edge 3 ns before the next ref edge | The bench sends the first div edge within half a period of the next ref edge |
| Chain taps chaotic in the first measurement at slow | The chain was still settling from the initial conditions | The first measurement waits until the chain has settled |
| ngspice time-step failures | Steps of 20 ps before an edge on this netlist | A 4 ps step bound with a retry at a smaller bound |

## Known weaknesses

The cell has 568 FinFETs. A count near 450 was the aim, because the CPU time of the transistor loop grows with devices. Regenerative static samplers need 10 devices each here (410 of the 568), and the samplers with 8 devices failed as listed above.

One step of the worst seed at slow and 125 C is 10.6 ps, although the mean step there is 8.5 ps.

The step at fast is about 5 ps rather than 4.5 ps, so the span has margin.

Each run of the bench takes 190 to 220 s of CPU for eight seeds, above the 180 s budgeted for it.
