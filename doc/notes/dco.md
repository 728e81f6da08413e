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

RESULTS_TABLE

## Own checks

| Check | Make target | Result |
|---|---|---|
| bare ring at slow and fast | `make dco-bare-ring` | BARE_RESULT |
| range hold over drift | `make dco-range-hold` | HOLD_RESULT |
| bias start-up from 0 V | `make bias-startup` | STARTUP_RESULT |
| output buffer duty cycle | `make dco-outbuf` | OUTBUF_RESULT |

OWN_CHECKS

## Design failures

DESIGN_FAILURES

## Known weaknesses

WEAKNESSES
