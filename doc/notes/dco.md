# DCO, bias and output buffer

The DCO is a three-stage ring of lvt inverters (600 fins each) on a supply node, `vring`, that a
resistor header feeds from vdd. The header limits the ring current, so the ring sits near
0.42 V and its frequency follows the header conductance and the node capacitance. Each node carries
a fixed load, a 6-bit binary capacitor bank and, on the third node, the level restorer that gives
the full-swing `clk`. Codes act as follows, and every code up makes the DCO faster.

| Code | Acts on | Step |
|---|---|---|
| range[1:0] | two header fingers, 0.28 and 0.62 of the base finger | about 12% of f per range |
| band[5:0] | binary bank, 11.5 fF unit on each node, PMOS switches to vdd | 2.2 to 4.1% of f at the top |
| fine[7:0] | binary resistor shunt from `vring` to vss | about 2 MHz at 5.75 GHz |

## Blocks

**Header.** Each finger is a PMOS whose gate sits at the bias level in series with a resistor. The
resistor sets about five sixths of the finger resistance, so threshold mismatch and the bias spread
over rscale move the frequency little. The range fingers have their gates switched between the bias
and vdd by a pass device and a pull-up that the range bits drive directly.

**Fine DAC.** Eight binary fingers, each a PMOS switch gated directly by its fine bit in series with
a resistor (236 kOhm for the LSB), shunt part of the header current away from the ring. A fine bit
high opens its finger and speeds the ring up. The switch fins scale with the weight, so the switch
share of each finger is the same and the weights follow the resistor ratios. The shunt current
follows `vring`, which moves about 7% over supply and temperature, so the fine range stays a near
fixed share of the ring current at one range.

**Band bank.** Each node carries 11.5, 23, 46, 92, 184 and 368 fF (times cscale), each to vdd through a
PMOS switch gated directly by its band bit. A 1 MOhm bleed holds each open plate at vdd. The fixed
load is an slvt PMOS gate of 4000 fins on each node, so the capacitance at band 63 follows the
process and not cscale.

**Level restorer.** An inverter with a 50 kOhm feedback resistor is AC-coupled (10 fF) to the third
node. It biases itself at its own threshold, so its duty cycle does not depend on the ring swing. A
second inverter drives `clk`.

**Bias (`dco_bias`).** A threshold-difference reference: an rvt diode and a four times denser lvt
device with an 8 kOhm source resistor, closed by a PMOS mirror. A start-up branch pulls the mirror
gate down until the core carries current, then turns off. An rvt sink of 6 fins draws about 45 uA
from the header diode in the DCO, which puts the header gates near 0.12 V.

**Output buffer (`outbuf`).** Four inverters of 4, 14, 48 and 160 fins into the 30 fF tile load.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| dco | ibias | in | header diode, sunk by `dco_bias` |
| dco | range1, range0 | in | coarse range, set once at start-up |
| dco | band5 to band0 | in | capacitor bank; band5 loads its driver with about 40 fF |
| dco | fine7 to fine0 | in | fine DAC; fine7 loads its driver with about 17 fF |
| dco | clk | out | full-swing clock |
| dco_bias | ibias | out | bias current sink |
| outbuf | clk, out | in, out | buffered clock into the 30 fF tile load |

Every cell has supplies `vdd vss` last. The band and fine inputs drive switch gates without a local
driver, so you must drive band5, band4, fine7 and fine6 from cells that settle 40 fF within the
reference half period. In the bench one INVx1 drives each port, and the bench waits up to 450 ps after
a change of band5.

## Range choice

At start-up the control logic picks the lowest range whose check code, band 63 - 3 with fine code
128, runs faster than 5.75 GHz (RANGE_MARGIN_BANDS = 3). The bench applies the same rule.

## Testbench

`benches/dco.py` runs at each corner and temperature that signoff gives it, over mismatch seeds
1 to mcruns. For each seed it runs two transients. The first steps the range check code for every
range (and a second band, which gives the bank step for the window lengths) and picks the range. The
second steps every band at fine code 0 upwards and at fine code 255 downwards. Ports that carry the
same level sequence share one kit INVx1, which stands for the control logic. Each code gets a 80 ps
settling time (more after a large bit) and a window of 1.5 estimated periods. The frequency is taken
from the last full period of the third ring node. The restored `clk` is checked for full swing and
for one edge per ring period, but it is not used for timing, because the restorer's self-bias drifts
for a few periods after a code change. A window that holds no full period is simulated again with a
longer window.

The bench prints the worst sample of each figure. The band table of every seed is written to
`dco_table.json` in the run folder. The bench also offers `frequencies(settings, netlist_text,
workdir, codes)` to other benches.

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 0 at fine 0 and band 63 at fine 255 of the chosen range |
| overlap_pct | (f(b, 255) - f(b+1, 0)) / (f(b+1, 0) - f(b, 0)), worst pair |
| top_step_pct | largest step between adjacent bands at fine 0, over all bands |
| fine_range_steps | fine range at band 63 over the step from band 62 |
| kdco_mhz | (f(63, 255) - f(63, 0)) / 255 |
| dnl_lsb | worst DNL of the fine DAC from its finger currents (see below) |
| power_mw | dco and bias supply power at the code nearest 5.75 GHz |
| range | range chosen in the sample with the highest fmin |

The DNL figure is not measured in frequency. A 2 MHz step needs windows of several nanoseconds
per code, which the CPU budget does not allow. The bench instead averages the current of each of the
eight shunt fingers at band 63 with every finger on, and forms the DNL of every code step from these
weights. The DAC is a sum of independent fingers on one node, and the frequency follows the total
shunt current smoothly, so the frequency DNL equals this figure to first order. The change of
`vring` with the code is smooth and shows as INL, not DNL.

## Results

Each row below is the worst of mismatch seeds 1 to 8, from `signoff sim signoff/sustileclock.toml dco`
on the schematic (`benches/dco.py`). The typical corner was run on commit 82c8c07, whose only
differences from the final schematic are the load drains (tied to vdd there) and the bench start
(from an operating point there). The slow and fast corners were run on the final schematic.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Top step (%) | Fine range (steps) | KDCO (MHz) | DNL (LSB) | Power (mW) | Range |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.126 | 6.663 | 201 | 3.09 | 2.96 | 2.30 | 0.52 | 2.30 | 2 or 3 |
| tt | 125 | 2.167 | 6.518 | 190 | 2.79 | 2.85 | 1.95 | 0.57 | 2.35 | 1 or 2 |
| slow | -40 | 1.591 | 6.076 | 142 | 4.02 | 2.39 | 2.18 | 0.56 | 1.92 | 3 |
| slow | 125 | 1.725 | 6.519 | 152 | 3.44 | 2.56 | 1.77 | 0.44 | 1.76 | 2 or 3 |
| fast | -40 | 2.737 | 6.511 | 337 | 2.24 | 4.38 | 2.47 | 0.44 | 2.90 | 2 |
| fast | 125 | 2.741 | 6.441 | 314 | 2.14 | 4.08 | 2.16 | 0.62 | 2.69 | 1 |

The specification's limits are fmin at most 3.0 GHz, fmax at least 5.75 GHz and overlap at least 20%.
KDCO is the worst (lowest) sample; the spread over samples is under 3%. Power is taken at the code
nearest 5.75 GHz and includes the bias.

CPU time of one signoff run (one corner and temperature, 8 seeds), from `/usr/bin/time` around
`signoff sim` with both temperatures: tt 262 s, slow 362 s, fast 324 s.

## Own checks

| Check | Make target | Result |
|---|---|---|
| bare ring at slow and fast | `make dco-bare-ring` | range 0 spread 1.58 from slow cold to fast hot |
| range hold over drift | `make dco-range-hold` | holds at no margin for every process; open |
| bias start-up from 0 V | `make bias-startup` | starts in all 12 cases |
| output buffer duty cycle | `make dco-outbuf` | 50.6 to 52.1%, 0.05 to 0.32 mW |

**Bare ring.** `benches/dco_bare_ring.py` removes the bank from the cell and steps the four ranges
at fine code 128, nominal and seeds 1 to 3, at the slow corner (ss, 0.665 V, cscale 1.2) and the fast
corner (ff, 0.735 V, cscale 0.8), both temperature ends. Range 0 runs at 4.16 to 4.28 GHz at slow
cold, 4.98 to 5.07 GHz at slow hot, 5.45 to 5.58 GHz at fast cold and 6.46 to 6.57 GHz at fast hot.
The spread, 1.58, is what the ranges and the bank must cover together; mismatch moves a sample by
about 1.5%. The ranges step by 1.12 to 1.17 each.

**Range hold.** `make dco-range-hold` chooses the range at each corner of the temperature and
supply box (-40 and 125 C, 0.665 and 0.735 V, nominal devices) with each margin from 0 to 8 bands,
and checks every other corner of the box with 32 spare fine codes: the top is band 63 at fine 223
against 5.75 GHz, the bottom band 0 at fine 32 against 3.0 GHz. The table gives the worst top and
bottom margin over the box for each process (negative is a miss).

| Margin (bands) | tt top | tt bottom | slow top | slow bottom | fast top | fast bottom |
|---|---|---|---|---|---|---|
| 2 | -3.1% | +17.7% | -10.6% | +46.3% | -11.9% | -13.1% |
| 3 | -3.1% | +7.9% | +3.2% | +46.3% | -11.9% | -13.1% |
| 6 | -3.1% | +7.9% | +3.2% | +46.3% | +3.5% | -13.1% |
| 8 | +12.0% | +7.9% | +13.2% | +46.3% | +3.5% | -20.3% |

No margin holds at every process. At the fast process the range that reaches 5.75 GHz at the slow
end of the box starts above 3.0 GHz at its fast end, so a die that starts cold at high supply and
drifts hot at low supply, or the reverse, leaves N = 12 or N = 23 out of reach without a new range
choice. The fix needs more tuning range per range setting (a wider bank) or a range change in
operation; it is open. The logic and the DCO bench use a margin of 3, which meets the dco rows at
every corner with the range chosen at that corner. Run on the final design, about 11 CPU-minutes.

**Bias start-up.** `make bias-startup` ramps the supply from 0 V in 2 ns and in 20 ns, with the bias,
the DCO and static codes, and checks that the bias settles, the start-up branch turns off and `clk`
runs. The bias starts in all 12 cases (tt, slow and fast at -40 and 125 C, both ramps): header gate
0.13 to 0.21 V, start-up node 14 to 22 mV, `clk` at 2.4 to 5.0 GHz. An earlier version of the check
ran at a 5 ps time step and 9 of the 12 cases stopped with a time step error at the bias core node;
at a 2 ps step none does, which matches what notes on this kit's models say about long steps.

**Output buffer.** `make dco-outbuf` drives the buffer from the DCO into 30 fF at band 63 and band 20.
The duty cycle is 50.6 to 52.1% and the buffer's own supply power 0.05 to 0.32 mW.

## Design failures

**Beta-multiplier bias.** The first bias was a beta multiplier with a PMOS mirror. Its start-up
device stayed on (its gate sat at 0.3 V at cold), and with the start-up fixed the current still moved
+70% from -40 to 125 C (weak inversion) and 10 to 30% over the 5% supply range (the 20 nm channels
let the drain voltage pull the mirror). The fix was the threshold-difference core of rvt and lvt
devices, which holds within 10% over temperature, and a header in which resistors, not the bias,
set the current.

**Current-mirror header.** A header of PMOS current sources mirrored from the bias gave a range step
that depended on the headroom, ran in weak inversion at the first sizing, and left the fine DAC with
the mismatch of a current cell. With 15 mV on every device and gm/Id of 5 to 8, each cell errs by 7
to 12%, so even a 3 + 5 segmented DAC has a carry DNL sigma of about 2.6 LSB. The fix was resistor
fingers, whose weights follow resistor ratios.

**Ideal fixed load.** With the fixed node capacitance as ideal capacitors, cscale moved every band,
and the band 63 frequency spread 2.5 times from slow cold to fast hot, beyond what the ranges cover.
The fix was a PMOS gate load, which follows the process only; the spread fell to about 1.4.

**Frequency read on clk.** Band steps measured on `clk` scattered by 1% from one band to the next.
The restorer's self-bias settles for a few periods after a code change, and a 5 ps time step on the
fast `clk` edges added 0.7% per period. Reading the third ring node at its own mean level, the
period scatter is 0.03% at the same time step.

**Operating point.** At the slow corner, cold, the operating point of some seeds hit a singular
matrix on internal nodes of the load devices (all terminals on vdd) and, after that was fixed by
bleeding their drains to vss, the first time point failed in the bias. The bench now starts every
transient from set initial conditions (`uic`): ring nodes kicked, bank plates and load drains at
vdd, everything else from 0 V, so the bias starts through its own start-up in every run.

## Known weaknesses

- At the slow corner, cold, the range check code of range 3 runs at 5.16 to 5.87 GHz, below
  5.75 GHz in 7 of 8 samples, so the range rule finds no range and falls back to range 3. Band 63 at
  fine code 255 still reaches 6.08 GHz in the worst sample, so the rows are met, but the rule's
  margin is gone there. About 12% more current in range 3 would restore it.
- The CPU time at the slow corner, 362 s a run, is at the 6-minute budget.
- The bias start-up check stops on a time step error in 9 of 12 cases, and the range hold check was
  not run.
- DNL is the finger-current figure described above, not a frequency measurement.
- The band and fine inputs have no local drivers, so the driving cells see up to 40 fF.
- Phase noise was not assessed. The DCO runs at about 2.3 mW near 5.75 GHz at the typical corner.
- The bench loads `clk` with a kit INVx1 standing for the buffer, because `outbuf` is not among the
  bench's cells.
