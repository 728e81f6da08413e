# DCO, bias and output buffer

The DCO is a three-stage ring of lvt inverters (750 fins each) on a supply node, `vring`, that a
resistor header feeds from vdd. The header limits the ring current, so the frequency follows the
header conductance and the node capacitance. Each node carries a fixed load, a 6-bit binary
capacitor bank and, on the third node, the level restorer that gives the full-swing `clk`. Codes act as follows, and every code up makes the DCO faster.

| Code | Acts on | Step |
|---|---|---|
| range[1:0] | two header fingers, 0.45 and 1.0 of the base finger | about 1.25, 1.21 and 1.13 times f from range 0 to 3 |
| band[5:0] | binary bank, 11.5 fF unit on each node, slvt PMOS switches to vdd | see Results (top step) |
| fine[7:0] | segmented DAC of header fingers: 15 units of 16 LSB, binary cells of 8, 4, 2 and 1 LSB | see Results (KDCO) |

## Blocks

**Header.** Each finger is a PMOS whose gate sits at the bias level in series with a resistor. The
resistor sets about five sixths of the finger resistance, so threshold mismatch and the bias spread
over rscale move the frequency little. The range fingers have their gates switched between the bias
and vdd by a pass device and a pull-up that the range bits drive directly.

**Fine DAC.** The fine DAC is made of more header fingers on the same bias. The top four bits select
0 to 15 unit fingers of 16 LSB (thermometer code) and the low four bits select binary fingers of 8, 4,
2 and 1 LSB. Each finger is a PMOS with a series resistor that sets its weight; the switch fins scale
with the weight, so every finger has the same switch share. A cell is on when its gate sits at the
bias and off when its gate is at vdd, switched by a minimum pass device and pull-up, as in the range
fingers. Because the fine current comes from the same kind of finger as the header, the fine range
stays a near fixed share of the ring current at every corner.

A decoder of kit gates inside the cell forms the thermometer code from the row (fine7, fine6) and
column (fine5, fine4) pairs. Every path through it, binary bits included, has two gate levels, so
all cells switch within a few picoseconds of each other at a code step.

**Band bank.** Each node carries 11.5, 23, 46, 92, 184 and 368 fF (times cscale), each to vdd through an
slvt PMOS switch of 6 fins a unit, gated directly by its band bit. A 1 MOhm bleed holds each open
plate at vdd. The fixed load is an slvt PMOS gate of 3000 fins on each node, so the capacitance at
band 63 follows the process and not cscale.

**Level restorer.** An inverter with a 50 kOhm feedback resistor is AC-coupled (10 fF) to the third
node. It biases itself at its own threshold, so its duty cycle does not depend on the ring swing. A
second inverter drives `clk`.

**Bias (`dco_bias`).** A threshold-difference reference: an rvt diode and a four times denser lvt
device with an 8 kOhm source resistor, closed by a PMOS mirror. A start-up branch pulls the mirror
gate down until the core carries current, then turns off. An rvt sink of 10 fins draws about five
times the core current from the header diode in the DCO.

**Output buffer (`outbuf`).** Four inverters of 4, 14, 48 and 160 fins into the 30 fF tile load.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| dco | ibias | in | header diode, sunk by `dco_bias` |
| dco | range1, range0 | in | coarse range, set once at start-up |
| dco | band5 to band0 | in | capacitor bank; band5 loads its driver with about 40 fF |
| dco | fine7 to fine0 | in | fine DAC, decoded inside the cell; each bit loads its driver with a few kit gate inputs |
| dco | clk | out | full-swing clock |
| dco_bias | ibias | out | bias current sink |
| outbuf | clk, out | in, out | buffered clock into the 30 fF tile load |

Every cell has supplies `vdd vss` last. The band inputs drive switch gates without a local
driver, so you must drive band5 and band4 from cells that settle 40 fF within the reference half
period. In the bench one INVx1 drives each port, and the bench waits up to 450 ps after
a change of band5.

## Range choice

At start-up the control logic picks the lowest range whose check code, band 63 - 3 with fine code
128, runs faster than 5.75 GHz (RANGE_MARGIN_BANDS = 3). The bench applies the same rule.

## Testbench

`benches/dco.py` runs at each corner and temperature that signoff gives it, over mismatch seeds
1 to mcruns. Seed 1 runs two transients. The first steps the range check code for every range (and
a second band, which gives the bank step for the window lengths) and picks the range. The second
steps every band at fine code 0 upwards, band 63 at fine 223, every band at fine code 255 downwards
and band 0 at fine 32. Every other seed runs one transient with the check codes of seed 1's range and
the range below it, the checked band pairs and the same two end codes. Each range adds header fingers,
so its check code runs faster than the one below, and these two checks decide the pick. When they do
not, or when the seed picks another range than seed 1, the seed runs a range transient over all four
ranges and a second table. The fine codes 0 and 255 give the overlap and the fine range, and the end
codes give fmin and fmax.

The checked pairs are the top eight (55 to 62), the highest carry of each band bit (31, 47, 55, 59,
61 and 62) and the two pairs of least overlap in seed 1. A band step is a near fixed capacitance
while the fine range is a near fixed share of f, so the overlap falls towards band 63. A carry of
bit k has the same capacitor and switch error wherever it falls, and its step is largest at its
highest place, band 63 - 2^k. In the full tables of seed 1 on the design before resizing, the least
overlap fell at bands 59 to 62 at every corner and temperature. After resizing it fell at the
carries into bands 32 and 48 at slow, 125 C.

Ports that carry the same level sequence share one kit INVx1, which stands for the control logic.
Each code gets an 80 ps settling time (more after a large bit) and a window of 1.25 estimated
periods. The frequency is taken from the edges of the three ring nodes, each read at its own mean
level, over the last full period in the window. The restored `clk` is checked for full swing and for
one edge per ring period, but it is not used for timing, because the restorer's self-bias drifts for
a few periods after a code change. A window that holds no full period is simulated again with a
longer window. No window opens before 4 ns, because the bias takes up to 3 ns to start from 0 V at
the slow corner, cold.

Only the first transient of a run, seed 1's range choice, starts from 0 V. It keeps the levels of the
bias nodes and of the ring supply at its first window, and every later transient of the run starts
them there (a warm start) and opens its first window at 2 ns. The ring and the bank plates start as
from 0 V in both, because an open plate drifts for several nanoseconds: with the plates also started
from the kept state, the fine range of the samples at tt, 125 C read 0.13 steps higher on average.
The carry kicks still start from 0 V. The full table sizes its windows from a two-band model of the
bank, which reads up to 29% fast at band 0 (slow, 125 C), so its guesses below band 44 fall by up to
18% at band 0.

The bench prints the worst sample of each figure. The band table of every seed is written to
`dco_table.json` in the run folder. The bench also offers `frequencies(settings, netlist_text,
workdir, codes)` to other benches.

| Figure | Meaning |
|---|---|
| fmin_ghz, fmax_ghz | band 0 at fine 32 and band 63 at fine 223 of the chosen range, which leaves 32 fine codes spare at each end |
| overlap_pct | (f(b, 255) - f(b+1, 0)) / (f(b+1, 0) - f(b, 0)), worst pair |
| top_step_pct | largest step between adjacent bands at fine 0, over all bands |
| fine_range_steps | fine range at band 63 over the step from band 62, held at 1.5 or more in every sample |
| kdco_mhz | (f(63, 255) - f(63, 0)) / 255 |
| dnl_lsb | worst DNL of the fine DAC from its finger currents (see below) |
| power_mw | dco and bias supply power at the code nearest 5.75 GHz |
| range | range chosen in the sample with the highest fmin |

The DNL figure is not measured in frequency. A 2 MHz step needs windows of several nanoseconds
per code, which the CPU budget does not allow. The bench instead averages the current of each of the
19 fine fingers at band 63 with every finger on, and forms the DNL of every code step from these
weights. The DAC is a sum of independent fingers on one node, and the frequency follows the total
finger current smoothly, so the frequency DNL equals this figure to first order.

`kick_ps` is the largest phase jump of the ring at a one-LSB fine step. Seed 1 at band 63 steps the
fine code 63, 64, 63, 127, 128, 127, 191, 192, 191, 2.5 ns apart, with every fine port on its own kit
INVx1 as the logic's flip-flops drive them. Straight lines are fitted to the ring's edge times over
1.5 ns before each step and over 1.5 ns from 0.6 ns after it, and the kick is the gap between them at
the step. The fit before a step starts 0.95 ns after the step before it, because the ring drifts for
most of a nanosecond after a fine step. A positive kick means that the
edges come late.

| Figure | Meaning |
|---|---|
| kick_ps | largest phase kick over the six carry steps, seed 1 |
| cpu_min | CPU minutes of the run |

**Planted fault.** `tests/faults/dco_fine_reversed.patch` reverses the fine pins below the MSB at
the cell's port. Codes 0, 127, 128 and 255 are unchanged, so every dco row gives the same figures
with it (slow, -40 C and fast, 125 C, run on a patched copy of commit eb4e811, whose cells and bench
are those of b9ae2b5), and only `kick_ps` moves, from 0.25 and 0.21 ps to 3.49 and 5.14 ps. The loop
model, which measures KDCO and the DNL near the lock code, is to catch it. A full reversal of the
eight pins was tried first. It moves the range check code from 128 to 1, so at fast, 125 C seeds 1,
2 and 7 chose range 1 and fmin rose to 3.14 GHz.

## Results

Each row below is the worst of mismatch seeds 1 to 8 on the schematic (`benches/dco.py`), except
`kick_ps`, which is seed 1. KDCO is the lowest sample and power the highest, taken at the code
nearest 5.75 GHz with the bias included. Range is the range of the sample with the highest fmin.
CPU is the bench's own figure for one corner and temperature with 8 seeds. The specification's
limits are fmin at most 3.0 GHz, fmax at least 5.75 GHz and overlap at least 20%, and the fine range
must be at least 1.5 top steps. From commit f6e4e58 on, fmin and fmax are read at the end codes
(band 0 at fine 32, band 63 at fine 223). The tables before it read them at fine 0 and fine 255.

**End codes.** Commit f6e4e58 (the cells of the resized design), run with `signoff sim
signoff/sustileclock.toml dco --corner tt -j 1` beside one range-hold run. Slow and fast were not run
again with the end codes.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Top step (%) | Fine range (steps) | KDCO (MHz) | DNL (LSB) | Kick (ps) | Power (mW) | Range | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.304 | 7.050 | 169 | 2.77 | 2.69 | 1.88 | 0.19 | 0.14 | 2.31 | 2 | 9.8 |
| tt | 125 | 2.335 | 6.877 | 280 | 2.59 | 3.72 | 2.17 | 0.10 | 0.16 | 1.97 | 1 | 10.9 |

**Resized design.** Commit b9ae2b5, run with `signoff sim signoff/sustileclock.toml dco --corner
tt,slow,fast -j 2`. Every device carries junction areas.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Top step (%) | Fine range (steps) | KDCO (MHz) | DNL (LSB) | Kick (ps) | Power (mW) | Range | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.280 | 7.113 | 171 | 2.78 | 2.68 | 1.87 | 0.19 | 0.14 | 2.28 | 2 | 7.9 |
| tt | 125 | 2.305 | 6.943 | 277 | 2.59 | 3.72 | 2.17 | 0.10 | 0.16 | 1.97 | 1 | 7.6 |
| slow | -40 | 1.767 | 6.652 | 89 | 3.38 | 1.87 | 1.39 | 0.20 | 0.25 | 1.82 | 3 | 7.0 |
| slow | 125 | 1.937 | 6.732 | 140 | 3.48 | 2.92 | 1.48 | 0.13 | 0.17 | 1.65 | 2 | 7.6 |
| fast | -40 | 2.723 | 6.940 | 394 | 2.14 | 4.88 | 2.56 | 0.17 | 0.27 | 2.66 | 1 | 10.6 |
| fast | 125 | 2.658 | 6.774 | 548 | 2.05 | 6.38 | 3.09 | 0.08 | 0.21 | 1.94 | 0 | 9.1 |

Every sample chose the same range at each corner and temperature. KDCO runs from 1.39 MHz (slow,
-40 C) to 3.23 MHz (fast, 125 C) over all samples. At slow, -40 C the chosen range's check code runs
at 5.93 GHz or more, and band 63 at fine 223 at about 6.6 GHz (fmax less 32 codes of KDCO). At fast,
125 C band 0 at fine 32 lies about 0.04 GHz above fmin, near 2.70 GHz. At slow, 125 C the least overlap
and the largest step fall at the carries into bands 48 and 32, not at the top.

**Before resizing, with junction areas.** Commit eebe798 (the cells of main), run with the same
command. The bench gave every own device junction areas from 4.4e-16 m2 and 54 nm a fin (fin_area and
fin_perimeter), as the cells now state on each line. The typical runs took the checked band pairs from
seed 1 alone; the slow and fast runs already used the checked pairs described under Testbench.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Top step (%) | Fine range (steps) | KDCO (MHz) | DNL (LSB) | Kick (ps) | Power (mW) | Range | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.214 | 6.371 | 170 | 2.70 | 2.64 | 1.66 | 0.27 | 0.11 | 2.46 | 3 | 7.8 |
| tt | 125 | 2.344 | 6.481 | 204 | 2.37 | 2.99 | 1.67 | 0.15 | 0.12 | 2.32 | 2 | 7.8 |
| slow | -40 | 1.513 | **5.392** | 108 | 3.48 | 2.02 | 1.41 | 0.28 | 0.15 | 1.76 | 3 | 10.3 |
| slow | 125 | 1.763 | 5.852 | 121 | 3.04 | 2.13 | 1.25 | 0.19 | 0.21 | 1.77 | 3 | 9.6 |
| fast | -40 | 2.922 | 6.757 | 355 | 1.92 | 4.48 | 2.10 | 0.25 | 0.18 | 3.24 | 2 | 11.6 |
| fast | 125 | 2.911 | 6.388 | 412 | 1.86 | 5.02 | 2.25 | 0.12 | 0.06 | 2.69 | 1 | 11.0 |

**Without junction areas.** Typical and fast corners on commit 1775f07 (first window at 1.5 ns), slow
corner on commit 7e50d75 (first window at 4 ns), same cells.

| Corner | Temp (C) | fmin (GHz) | fmax (GHz) | Overlap (%) | Top step (%) | Fine range (steps) | KDCO (MHz) | DNL (LSB) | Kick (ps) | Power (mW) | Range | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.066 | 6.650 | 182 | 3.15 | 2.75 | 2.07 | 0.27 | 0.12 | 2.14 | 2 | 7.5 |
| tt | 125 | 2.127 | 6.643 | 243 | 2.78 | 3.35 | 2.23 | 0.15 | 0.07 | 1.83 | 1 | 6.5 |
| slow | -40 | 1.554 | 6.231 | 86 | 3.96 | 1.81 | 1.63 | 0.28 | 0.23 | 1.77 | 3 | 8.1 |
| slow | 125 | 1.705 | 6.491 | 104 | 3.55 | 2.02 | 1.43 | 0.19 | 0.18 | 1.76 | 3 | 11.0 |
| fast | -40 | 2.602 | 6.634 | 426 | 2.19 | 5.20 | 2.67 | 0.25 | 0.09 | 2.78 | 1 | 10.6 |
| fast | 125 | 2.659 | 6.705 | 493 | 2.14 | 5.84 | 2.92 | 0.12 | 0.10 | 2.50 | 0 | 6.7 |

## Range hold

The control logic picks the range once at start-up and keeps it while the tile runs. A range picked at
one temperature and supply must therefore still cover the tuning span after the die drifts anywhere in
the box of -40 to 125 C by 0.665 to 0.735 V. In every sample, the range picked at any corner of the
box must reach 3.0 GHz at band 0, fine 32 and 5.75 GHz at band 63, fine 223 at every corner of the box.

`benches/range_hold.py` (signoff bench `range_hold`) checks this rule. At each signoff corner it takes
the process, rscale, cscale, cwire, sigvt and mcruns, and it sets temperature and supply itself, so the
corner's own temperature and supply are not used. Each seed runs one transient at each of the two
temperatures, all with the same mismatch draw. The header of each transient is the signoff header
with its `.temp` line replaced. A transient steps its codes at 0.665 V, steps the supply to 0.735 V,
waits 1.2 ns and steps the same codes again. Seed 1 steps 12 codes: the fmin code, the check code
and the fmax code of every range, in the reverse order from one range to the next, so the band does not
move at a range switch. The last code and the first hold one band, so the supply step comes with a
range switch only. The later seeds step the end codes of the ranges that seed 1 picked anywhere in
the box, and the check codes of those ranges and of the range below the lowest, which decide the pick
by the rule of the DCO bench (7, 10 and 9 codes at tt, slow and fast). A range that follows a check
code opens on its fmax code, three bands up, since a check code read right after a range switch reads
up to 3,000 ppm low. A later seed whose checks leave a pick open, or that picks a range that seed 1
did not, runs the whole box again with all 12 codes. Seed 1 starts from 0 V at each temperature, and
the later seeds start warm from its levels at the same temperature. The frequencies come from
`frequencies()` of the DCO bench. A picked range is checked at every corner of the box, its own
included.

| Figure | Meaning |
|---|---|
| fmax_hold_ghz | lowest f(63, 223) over the box of any range picked in the box, worst sample |
| fmin_hold_ghz | highest f(0, 32) over the box of any range picked in the box, worst sample |
| drift_top, drift_bottom | D, the fastest over the slowest frequency of one code over the box, at f(63, 223) and f(0, 32) of the picked ranges, worst sample |
| temp_pct | move of f(63, 223) from -40 to 125 C at the mean of the two supplies, in percent of its mean over the box, seed 1 |
| supply_pct_per_100mv | move of f(63, 223) from 0.665 to 0.735 V at the mean of the two temperatures, scaled to 100 mV, seed 1 |
| fhigh_ghz | highest f(63, 223) of any picked range in the box, which the divider must divide |
| range_lowest, range_highest | lowest and highest range picked in any sample |
| cpu_min | CPU minutes of the run |

The temperature and supply moves are taken in the range picked at most corners of the box (the lower
range on a tie). Every frequency is written to `range_hold_table.json` in the run folder. For the loop
model, `box_run(settings, netlist_text, workdir, seed)` returns one seed's table and
`coefficients(table)` returns `frequency_per_c` and `frequency_per_v` as fractions of the box mean per
C and per V.

A run takes about 17 CPU-minutes a corner for 8 seeds (32 transients of 14 to 18 ns), and
about 20 minutes of wall time alone on one core. See Bench CPU for the runs after the cut.

**Results.** Commit bf7593e (the cells of the resized design), schematic, worst of seeds 1 to 8, run
with `signoff sim signoff/sustileclock.toml range_hold --corner CORNER -j 1`, one corner after the
other. The typical run shared the machine with the DCO bench's typical run.

| Corner | fmax hold (GHz) | fmin hold (GHz) | D top | D bottom | Temp (%) | Supply (%/100 mV) | fhigh (GHz) | Ranges | CPU (min) | Wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | **5.484** | **3.0002** | 1.326 | 1.430 | 15.3 | 17.2 | 8.85 | 1, 2 | 16.9 | 21 |
| slow | **4.931** | 2.545 | 1.313 | 1.434 | 10.8 | 17.9 | 8.64 | 1 to 3 | 16.7 | 18 |
| fast | **4.872** | **4.006** | 1.381 | 1.455 | 15.9 | 16.3 | 9.63 | 0 to 2 | 16.7 | 17 |

Both rows miss at every corner, except the bottom at slow. A die that starts cold at low supply picks
a high range, and one that starts hot at high supply picks a low one. At a fixed code the box moves f
by a factor D of 1.31 to 1.38 at band 63, fine 223 and 1.43 to 1.46 at band 0, fine 32. Supply
gives 16 to 18% per 100 mV (11 to 13% over the box) and temperature 11 to 16% from -40 to 125 C,
both raising f. The ranges step by 1.09 to 1.24 at band 63, fine 223, and one range spans 2.3 to 2.8
times from band 0, fine 32 to band 63, fine 223 at fast (2.8 to 3.5 at tt). One range over the box
needs a span of 1.917 D^2 rho, about 4.0 at tt and 4.4 at fast with rho = 1.2, so this DCO cannot
hold a range. The regulated header rail is to remove most of the supply term. The temperature move
alone would still leave D x sqrt(rho) near 1.27 (an estimate from these figures), above the 1.14 that
a 6-bit bank allows. The highest frequency in the box, 9.63 GHz at fast, lies below the prescaler's
highest working input at slow (15 GHz at 125 C).

## Bench CPU

The `dco` and `range_hold` benches were run once at tt before and once after the cut, each alone, with
`nice -n 5 signoff sim signoff/sustileclock.toml BENCH --corner tt --out build/cpu/BENCH-before` (and
`-after`), on the schematic, beside a sweep that kept every core busy at low priority. The runs before
are on commit e5bf442. The slow and fast corners were not run.

**Where the CPU goes.** Every transient runs at the 5 ps largest step, so ngspice takes close to one
time point for each 5 ps simulated, and a run costs about 1.1 CPU-seconds a simulated nanosecond. At
tt, -40 C the `dco` bench simulated 279 ns: 40 ns of carry kicks, 11 ns of range choice and 70 ns of
full table for seed 1, and 22 ns for each later seed. A later seed spends 4 ns waiting for the bias,
4.4 ns on the four range checks and the rest on its checked bands. The `range_hold` bench simulated 32
transients of 14.5 to 17 ns, and 4 ns of each waits for the bias.

**What was cut.**

| Bench | Change | Simulated time saved |
|---|---|---|
| dco | carry kicks 2.5 ns apart, fits over 1.5 ns, first step at 6 ns | 14 ns of 40 |
| dco | later seeds check the range of seed 1 and the range below only | about 2 ns a seed |
| range_hold | one transient a temperature, the supply stepped between two passes of the codes | one bias start of 4 ns in two transients |
| range_hold | later seeds leave out the end codes of ranges that seed 1 never picked | 2 codes and a band switch a box corner |
| range_hold | later seeds size their windows from 0.9 of seed 1, not 0.8 | about a tenth of the windows |

**What was tried and kept out.** Two cuts moved figures by more than the bench's own scatter and were
not kept.

- A largest step of 7.5 ps (10 ps) cut the CPU of a test deck by 14% (28%), but read every frequency
  0.07 to 0.23% (0.08 to 0.67%) low, unevenly over the codes, and moved the fine range of that deck by
  0.08 steps at 7.5 ps.
- Checked bands in an order that opens bank bit 5 never (fine 255 codes downwards, then fine 0
  codes downwards) cut 4.3 ns a seed by the bench's own settling rule, but a fine code step down of 17
  cells, which that rule does not wait for, ended 80 ps before band 63 at fine 0. The fine range of
  seeds 2 to 8 fell by up to 0.8 steps at 125 C (run dco-after-order), so the bench keeps
  the sweep order of seed 1.

The settling waits were measured on seed 1 at tt, -40 C with 2.5 ns after each code (a test deck of
31 codes). The single-period frequency scatters by about 200 ppm at a settled code, and most codes
still drift by several hundred ppm for a nanosecond after the bench's wait, so the waits were not
shortened. A supply step from 0.665 to 0.735 V settled to within 200 ppm in 0.4 to 0.6 ns at -40 C
(range 1, band 63, fine 223) and 125 C (range 2, band 0, fine 32), so the bench waits 1.2 ns, which
also covers a band switch that opens at the step.

**Results.** CPU-minutes as the benches print them.

| Run | Before | After |
|---|---|---|
| dco, tt, -40 C | 5.06 | 4.37 |
| dco, tt, 125 C | 5.00 | 4.22 |
| dco, total | 10.06 | 8.59 |
| range_hold, tt | 8.37 | 6.61 |
| both | 18.43 | 15.20 |

The figures of both benches before and after, each the worst of seeds 1 to 8:

| Figure | Before | After | Row limit |
|---|---|---|---|
| fmin_ghz, -40 C | 2.3036 | 2.3034 | at most 3.0 |
| fmin_ghz, 125 C | 2.3348 | 2.3348 | at most 3.0 |
| fmax_ghz, -40 C | 7.0503 | 7.0503 | at least 5.75 |
| fmax_ghz, 125 C | 6.8774 | 6.8774 | at least 5.75 |
| overlap_pct, -40 C | 169.47 | 171.24 | at least 20 |
| overlap_pct, 125 C | 280.27 | 272.84 | at least 20 |
| fine_range_steps, -40 C | 2.6889 | 2.6067 | at least 1.5 |
| fine_range_steps, 125 C | 3.7192 | 3.7347 | at least 1.5 |
| top_step_pct, -40 C | 2.7669 | 2.7235 | none |
| top_step_pct, 125 C | 2.5940 | 2.5932 | none |
| kdco_mhz, -40 C | 1.8760 | 1.8592 | none |
| kdco_mhz, 125 C | 2.1688 | 2.1638 | none |
| dnl_lsb, -40 C | 0.19319 | 0.19339 | none |
| dnl_lsb, 125 C | 0.09953 | 0.09937 | none |
| power_mw, -40 C | 2.3074 | 2.3074 | none |
| power_mw, 125 C | 1.9696 | 1.9239 | none |
| range, -40 C and 125 C | 2 and 1 | 2 and 1 | none |
| kick_ps, -40 C | 0.143 | 0.166 | none |
| kick_ps, 125 C | 0.165 | 0.057 | none |

| Figure | Before | After | Row limit |
|---|---|---|---|
| fmax_hold_ghz | 5.4837 | 5.4864 | at least 5.75 |
| fmin_hold_ghz | 3.0002 | 2.9992 | at most 3.0 |
| drift_top | 1.3262 | 1.3276 | none |
| drift_bottom | 1.4298 | 1.4297 | none |
| temp_pct | 15.326 | 15.352 | none |
| supply_pct_per_100mv | 17.160 | 17.116 | none |
| fhigh_ghz | 8.8494 | 8.8410 | none |
| range_lowest, range_highest | 1, 2 | 1, 2 | none |

Every sample of `range_hold` picked the same ranges at every box corner as before. Seed 4 first read
range 0 at one box corner in its 10-code run, so it ran the whole box again, and that run gave the
ranges and figures of before. The range_hold_fmin row went from 3.0002 GHz (missed) to 2.9992 GHz
(met) at tt. Both lie inside the scatter of a single-period reading (about 500 ppm, here 1.5 MHz), so
the bench does not resolve that row at tt either way, and the row stays on the pending list for its
4.01 GHz at fast.
Seed 1 of the `dco` bench runs the same transients as before, apart from the kicks, and gives the
same figures. Seeds 2 to 8 start their checked bands about 2 ns earlier in the transient, and each
frequency moved by up to 1,400 ppm either way (most by less than 500 ppm). This is the scatter of a
frequency read from one period with a 5 ps step, not a trend. The fine range takes the ratio of three
such readings against a step of about 2.7%, so it scatters by about 0.1 steps a sample. The fine range
at -40 C fell by 0.08 steps (seed 5, 2.774 to 2.607), 7% of its margin at tt, which is within that
scatter. The kick moved by up to 0.11 ps, within the scatter of the fit, which was up to 0.08 ps
on the waveforms before. The power at 125 C comes from the code nearest 5.75 GHz, which moved with
that scatter in one seed.

The cut is short of half. The `dco` bench spends most of its time in windows of about 1.3 periods
and in settling waits that the frequency's accuracy needs, and each of its transients waits 4 ns for
the bias, which the slow corner needs at -40 C.

### Second cut

The CI run of the whole flow on a clean clone of commit ea2853c (8 cores) gave the `dco` bench 32.8
CPU-minutes in six runs and `range_hold` 22.6 in three. The runs after the cut are on branch `dcocut`,
each alone with `signoff sim signoff/sustileclock.toml BENCH --corner CORNER -j 1 --out build/dcocut-RUN`,
on the schematic, on a machine that other jobs kept at a load of 6 to 11 on 8 cores.

**Where the CPU goes.** ngspice takes a time point about every 4.8 ps in every transient, and a run
costs 1.1 to 1.3 CPU-seconds a simulated nanosecond, so the time simulated sets the CPU. At tt, -40 C
the CI run of `dco` simulated 252 ns: 26 ns of carry kicks, 11 ns of range choice and 70 ns of full
table for seed 1, and 21 ns for each later seed, of which 4 ns waited for the bias, 8.9 ns were
settling waits and 7.7 ns were windows. `range_hold` at tt simulated 397 ns: 60 ns for seed 1, 41 ns
for each later seed (4 ns for the bias, 10 ns of waits and 7 ns of windows a transient) and 53 ns for
the whole box of seed 4 again. The waits are close to what the readings need. A test deck that held
each code of seed 2 at tt, -40 C for 2 ns showed how far a reading that ends a time after the step
lies from the one at the end of the 2 ns:

| Step | Bench's wait (ps) | 0.3 ns (ppm) | 0.5 ns (ppm) | 0.8 ns (ppm) | 1.3 ns (ppm) |
|---|---|---|---|---|---|
| one band at fine 0 (57, 61, 63) | 80 | -308 to -506 | -127 to -489 | -67 to -132 | -71 to +312 |
| one band at fine 255 (59) | 80 | -1,000 | -213 | -203 | +3 |
| carry into band 32 | 1,080 | no period | -41,831 | -1,745 | -34 |
| carry into band 48 | 680 | -56,172 | -3,707 | -863 | +4 |
| fine 0 to 223 at band 63 | 760 | -4,019 | -1,131 | -449 | -482 |
| range switch, check code | 600 | -40,229 | -5,890 | -753 | +76 |

A reading ends about 0.3 ns after a one-band step and 0.8 to 1.5 ns after a large one, so the waits
were kept.

**What was cut.**

| Bench | Change | Simulated time saved |
|---|---|---|
| both | every transient after the first of a run starts its bias and ring supply from the levels the first reached at its first window, and opens its first window at 2 ns, not 4 ns | 2 ns a transient |
| dco | full-table guesses below band 44 fall by up to 18% at band 0, so no full-table window is simulated again | 38 ns at slow, 125 C and 5 ns at tt, 125 C, for 4 ns more windows in each run |
| range_hold | later seeds read the check codes of the picked ranges and of the range below only, and no end code of a range that seed 1 did not pick | 10 to 7 codes a pass at tt, 11 to 10 at slow, 11 to 9 at fast |

**What was tried and kept out.**

- Checked bands of the later seeds downwards at fine 0 too, without band 0: 23% less time in each of
  their transients by the settling rule, and one-band steps settled faster in the held-code deck. At
  slow, 125 C every fine-0 code of seeds 2 to 4 then read 2,000 to 12,000 ppm higher than in the CI
  run, the overlap of seed 2 fell from 159 to 123% and KDCO by 7%: an open plate's frequency follows
  how long it has floated, so the sweep order changes the readings.
- The bank plates and load drains in the warm start too: the fine range of the samples at tt, 125 C
  read 0.13 steps higher on average than in the CI run (0.01 steps with the plates at vdd).
- `.options klu`: 18% more CPU on a checked-seed deck. Looser Newton tolerances saved 5 to 8% of the
  iterations but move every reading, and were not pursued.
- The power over whole ring periods in place of the window mean did not steady it: between the CI run
  and a warm run at tt, -40 C a seed's power still moved by up to 7% either way.

**Results.** Time points and simulated time from the ngspice logs and decks of each run folder, CPU
as the benches print it. The CPU after comes from a shared machine, where the same deck took 11 to
15 CPU-seconds from one run to the next, so the time points are the measure to compare.

| Run | After (folder) | Simulated before (ns) | Simulated after (ns) | Time points before | Time points after | Change | CPU before (min) | CPU after (min) |
|---|---|---|---|---|---|---|---|---|
| dco, tt, -40 C | build/dcocut-dco-tt3 | 252 | 240 | 52,775 | 50,444 | -4.4% | 5.29 | 5.21 |
| dco, tt, 125 C | build/dcocut-dco-tt3 | 259 | 242 | 54,107 | 50,741 | -6.2% | 4.96 | 4.56 |
| dco, slow, -40 C | build/dcocut-dco-slow | 269 | 259 | 56,211 | 54,164 | -3.6% | 5.25 | 5.16 |
| dco, slow, 125 C | build/dcocut-dco-slow | 294 | 245 | 61,395 | 51,393 | -16.3% | 6.15 | 4.34 |
| dco, fast, -40 C | build/dcocut-dco-fast | 247 | 235 | 52,106 | 50,574 | -2.9% | 6.05 | 5.70 |
| dco, fast, 125 C | build/dcocut-dco-fast | 242 | 229 | 50,620 | 48,202 | -4.8% | 5.10 | 4.33 |
| range_hold, tt | build/dcocut-rh-tt2 | 397 | 316 | 82,013 | 65,348 | -20.3% | 7.55 | 7.07 |
| range_hold, slow | build/dcocut-rh-slow | 401 | 352 | 82,662 | 72,746 | -12.0% | 7.44 | 6.42 |
| range_hold, fast | build/dcocut-rh-fast | 376 | 320 | 77,625 | 66,096 | -14.9% | 7.62 | 6.06 |
| dco, total | | 1,563 | 1,450 | 327,214 | 305,518 | -6.6% | 32.80 | 29.30 |
| range_hold, total | | 1,174 | 988 | 242,300 | 204,190 | -15.7% | 22.61 | 19.55 |
| both | | 2,737 | 2,438 | 569,514 | 509,708 | -10.5% | 55.41 | 48.85 |

Scaled by the time points, the two benches would take about 49.7 CPU-minutes in the CI run, 90% of
before, not the 65% that was sought. The start wait was the only time that no reading needed. The
rest is one or two periods a code and settling waits that the readings still fall short of by a few
hundred ppm, and the order of the codes moves the readings (see above).

The figures before (CI run) and after, each the worst of seeds 1 to 8 on the schematic:

| Figure | tt, -40 C | tt, 125 C | slow, -40 C | slow, 125 C | fast, -40 C | fast, 125 C |
|---|---|---|---|---|---|---|
| fmin_ghz | 2.303 / 2.303 | 2.335 / 2.335 | 1.781 / 1.781 | 1.956 / 1.956 | 2.761 / 2.761 | 2.707 / 2.707 |
| fmax_ghz | 7.05 / 7.054 | 6.877 / 6.876 | 6.608 / 6.609 | 6.687 / 6.686 | 6.863 / 6.868 | 6.679 / 6.678 |
| overlap_pct | 171.2 / 171.4 | 272.8 / 276.3 | 92.86 / 87.67 | 140.8 / 138.8 | 388.0 / 390.6 | 549.3 / 555.9 |
| top_step_pct | 2.723 / 2.765 | 2.593 / 2.6 | 3.376 / 3.324 | 3.548 / 3.532 | 2.159 / 2.146 | 2.071 / 2.07 |
| fine_range_steps | 2.607 / 2.611 | 3.735 / 3.797 | 1.85 / 1.896 | 2.932 / 2.977 | 4.756 / 4.844 | 6.372 / 6.423 |
| kdco_mhz | 1.859 / 1.878 | 2.164 / 2.176 | 1.381 / 1.39 | 1.471 / 1.475 | 2.552 / 2.557 | 3.075 / 3.071 |
| dnl_lsb | 0.1934 / 0.1941 | 0.09937 / 0.1005 | 0.2035 / 0.2034 | 0.1328 / 0.1309 | 0.1798 / 0.1799 | 0.08551 / 0.08536 |
| power_mw | 2.307 / 2.249 | 1.924 / 1.902 | 1.823 / 1.821 | 1.639 / 1.648 | 2.69 / 2.656 | 1.948 / 1.98 |
| range | 2 / 2 | 1 / 1 | 3 / 3 | 2 / 2 | 1 / 1 | 0 / 0 |
| kick_ps | 0.1656 / 0.1656 | 0.05729 / 0.05729 | 0.2252 / 0.2252 | 0.1559 / 0.1559 | 0.1592 / 0.1592 | 0.1288 / 0.1288 |
| cpu_min | 5.29 / 5.21 | 4.96 / 4.56 | 5.25 / 5.16 | 6.15 / 4.34 | 6.05 / 5.7 | 5.1 / 4.33 |

| Figure | tt | slow | fast |
|---|---|---|---|
| fmax_hold_ghz | 5.4864 / 5.4864 | 4.9312 / 4.9312 | 4.8747 / 4.8744 |
| fmin_hold_ghz | 2.9992 / 2.9996 | 2.5647 / 2.5643 | 4.0645 / 4.0052 |
| drift_top | 1.328 / 1.328 | 1.313 / 1.314 | 1.38 / 1.381 |
| drift_bottom | 1.43 / 1.43 | 1.44 / 1.44 | 1.455 / 1.455 |
| temp_pct | 15.35 / 15.35 | 10.82 / 10.82 | 15.92 / 15.92 |
| supply_pct_per_100mv | 17.12 / 17.12 | 17.95 / 17.95 | 16.22 / 16.22 |
| fhigh_ghz | 8.841 / 8.847 | 8.636 / 8.636 | 9.734 / 9.609 |
| range_lowest | 1 / 1 | 1 / 1 | 0 / 0 |
| range_highest | 2 / 2 | 3 / 3 | 2 / 2 |
| cpu_min | 7.55 / 7.07 | 7.44 / 6.42 | 7.62 / 6.06 |

The carry kicks run as before and give the same figures. Every other dco figure moved within the
scatter of a reading taken from one period. Over seeds 2 to 8 of the six runs, the fine range moved by
-0.16% on average (standard deviation 2.7%) and KDCO by 0.00%, so the worst fine range, higher in all
six runs (up to 0.09 steps), comes from the scatter of the seeds that set it. The power reads the
supply current over about one period of a window and moves by up to 5% a seed with the window's
phase; its worst sample moved by up to 2.5%. Seed 1 of `range_hold` runs as before and gives the same
temperature and supply moves. At fast, seed 4 picked range 1, not 2, at -40 C and 0.665 V: its range-1
check code read 5.7485 GHz in the CI run and 5.7508 GHz here, 265 ppm below and 140 ppm above 5.75 GHz,
both within the reading's scatter. That pick takes range 2 out of seed 4's box, and `fmin_hold_ghz` fell
from 4.064 to 4.005 GHz (still missed, and pending) and `fhigh_ghz` from 9.734 to 9.609 GHz. At tt the
whole-box run of seed 4 came again, now warm, and `fmin_hold_ghz` stayed met at 2.9996 GHz.

At fast, -40 C one checked transient stopped on the time step at 5 ps and ran again at 4 ps, which the
CI run did not need. Band 0 at fine 0 of seeds 2 to 8, which no figure reads, came out 10 to 24% apart
between the CI run and a warm run at slow, 125 C, and above the seed's fmin code in the CI run's seed
8: its window follows a range switch and a close of four band bits and can catch the ring's
transition.

## Own checks

| Check | Make target | Result |
|---|---|---|
| bare ring at slow and fast | `make dco-bare-ring` | range 0 spread 1.58 from slow cold to fast hot |
| sizing sweep, nominal devices | none, `checks/dco_sweep.py CELL.sp` | see Design failures |
| range hold over drift | `make dco-range-hold` | holds at no margin for every process; open |
| bias start-up from 0 V | `make bias-startup` | starts in all 12 cases |
| output buffer duty cycle | `make dco-outbuf` | 50.6 to 52.1%, 0.05 to 0.32 mW |

The bare ring, range hold, start-up and buffer results below predate the junction areas and the
resizing, and were not run again.

**Bare ring.** This check was run on the shunt-DAC version, before the bank was sized.
`checks/dco_bare_ring.py` removes the bank from the cell and steps the four ranges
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

The table is from the segmented-DAC design (commit 24b2ec2), without junction areas. The check was
not run on the resized design. The `range_hold` bench (see Range hold) now checks margin 3 with
mismatch at every corner.

| Margin (bands) | tt top | tt bottom | slow top | slow bottom | fast top | fast bottom |
|---|---|---|---|---|---|---|
| 0 | -12.3% | +17.8% | -7.7% | +60.4% | -6.5% | -1.7% |
| 3 | -12.3% | +17.8% | -7.7% | +47.3% | -6.5% | -13.1% |
| 4 | -0.0% | +8.4% | +4.3% | +47.3% | -6.5% | -13.1% |
| 8 | +13.2% | +8.4% | +13.3% | +47.3% | +6.8% | -19.9% |

No margin holds at every process. At the fast process the range that reaches 5.75 GHz at the slow
end of the box starts above 3.0 GHz at its fast end, so a die that starts cold at high supply and
drifts hot at low supply, or the reverse, leaves N = 12 or N = 23 out of reach without a new range
choice. The fix needs more tuning range per range setting (a wider bank) or a range change in
operation; it is open. The logic and the DCO bench use a margin of 3, which meets the dco rows at
every corner with the range chosen at that corner. The check takes about 11 CPU-minutes.

**Bias start-up.** `make bias-startup` ramps the supply from 0 V in 2 ns and in 20 ns, with the bias,
the DCO and static codes, and checks that the bias settles, the start-up branch turns off and `clk`
runs. On the segmented-DAC design (commit 24b2ec2) the bias starts in all 12 cases (tt, slow and
fast at -40 and 125 C, both ramps): header gate 0.08 to 0.13 V, start-up node 14 to 22 mV, `clk` at
2.5 to 5.1 GHz. At slow, -40 C the header gate settles about 2 ns after the end of a 2 ns ramp. An earlier version of the check
ran at a 5 ps time step and 9 of the 12 cases stopped with a time step error at the bias core node;
at a 2 ps step none does, which matches what notes on this kit's models say about long steps.

**Output buffer.** Run on the shunt-DAC version. `make dco-outbuf` drives the buffer from the DCO into 30 fF at band 63 and band 20.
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

**Carry kick of the shunt DAC.** The first fine DAC was a binary resistor shunt from `vring` to vss,
each switch gated directly by its fine bit. At the 127/128 carry the INVx1 that drove fine7 into its
17 fF gate switched 66 to 89 ps after the one on fine0, so for some tens of picoseconds the DAC
passed through codes near a rail. Each carry kicked the phase by 1.5 to 2.3 ps against the frequency
step, enough for a reference spur near -30 dBc. The fix was the segmented DAC of header fingers with
a two-level decoder inside the cell, which lowered the kick to about 0.1 ps.

**Windows before the bias starts.** With the segmented DAC and its smaller bias sink, the bias took
up to 3 ns to start at slow, -40 C, while the first window opened at 1.5 ns. The ring stayed latched
until a code change kicked it, and the range check of one seed found no full period. The first window
now opens at 4 ns.

**Time step at 3 ps.** The range-hold check on the segmented-DAC design stopped at tt, -40 C, 0.735 V with
"timestep too small" at the bias core node, after the retries at 4 and 3 ps. A deck that stops this way
is now run again at 2 ps as well, which let the check finish.

**Junction areas.** Once every device carried source and drain junction areas, the drain
junctions of the ring, the band switches and the load added to each ring node. At slow, -40 C the
highest range ran at 4.72 to 4.97 GHz at its check code and 5.39 GHz at band 63, fine 255 in the worst
seed, so no range reached 5.75 GHz. At the fast corner the lowest range no longer reached 5.75 GHz at
its check code, the next one was chosen and fmin rose to 2.92 GHz. A sizing sweep at nominal devices
(the range checks and end codes of every range at slow, -40 C and fast, 125 C, run with a first
version of `checks/dco_sweep.py`) showed the levers:

| Change | Range 3 check, slow -40 C (GHz) | Step 61 to 62, slow -40 C (%) | Band 0, fine 32 of the chosen range, fast 125 C (GHz) |
|---|---|---|---|
| none (junction areas only) | 4.98 | 3.40 | 2.96 (range 1) |
| load 4000 to 3000 fins | 5.87 | 3.78 | 2.82 (range 0) |
| band switches 9 lvt to 6 slvt fins a unit | 5.12 | 3.05 | 2.61 (range 0) |
| ring 600 to 450 fins | 4.67 | 3.70 | 2.63 (range 1) |
| range fingers 1.4 times stronger | 5.47 | 3.28 | 3.09 (range 1) |

The fix combines the load of 3000 fins, the slvt switches, ring devices of 750 fins, a base finger of
0.8 its old conductance with range fingers of 0.45 and 1.0 of it (wider range steps, so the fast corner
keeps range 0 and the slow corner gains range 3), and a fine DAC of 0.77 its old conductance, which
keeps KDCO at the fast corner near 3 MHz while the lighter base finger raises its share. The sweep
reads the step from band 61 to 62 because its band 63 code follows a fine-code change that the
bench's own order avoids.

**Regulated revision in the benches.** A revised DCO was sized to hold one range over the box: the
header on a rail from `dco_reg` (fingers switched to vss, so no bias feeds the header), a bank of slvt
MOS capacitors in wells of their own (a near 3% step at every process), a header 2.4 times stronger,
three thermometer-coded range fingers (steps of about 1.14) and the check code 8 bands below the top.
In its range-hold runs it held both rows in 14 samples at tt, slow and fast (fmax hold 6.33 GHz or
more, fmin hold 2.56 GHz or less), and in its dco runs at tt and slow, -40 C, every dco row held
(fmin 2.23 to 2.24 GHz, fmax 6.32 to 7.08 GHz, overlap 105 to 110%, fine range 2.12 to 2.19 steps).
It failed in the model bench: the regulator settles a load step over tens of nanoseconds, so the rail
moved by several millivolts between windows a few nanoseconds apart, the fine bits read 12.8 LSB for
bit 0, and the bandwidth came to 0 MHz. Its Kvdd over a 5% step read -3.6 to +1.4 GHz/V 20 ns after
the step, which is the regulator still recovering and not its DC figure. The fix, a faster regulator
loop or benches that wait for the rail before each precise reading, is open (B9 of the design
review), and the revision is kept on the repository's branch `dco-rail` until then.

## Known weaknesses

- The range chosen at one temperature and supply does not cover 3.0 to 5.75 GHz at every other
  corner of the box (see Range hold). Supply and temperature each move f by 11 to 16% over the box.
- The ring supply follows vdd through the resistor header (about 10 GHz/V near 5.75 GHz, measured
  on the shunt-DAC version), so ripple on vdd at the reference rate makes a reference spur. No
  supply-pushing figure is printed yet.
- The bias core's small devices set most of the header noise (about -88 dBc/Hz at 1 MHz, estimated on
  the shunt-DAC version). Phase noise of the ring itself was not assessed.
- DNL is the finger-current figure described above, not a frequency measurement.
- The fine DAC is a fixed conductance while the range fingers change the header's, so its share of f,
  and KDCO, is about twice as large in range 0 as in range 3 (1.4 to 3.2 MHz a code over the
  corners).
- At slow, 125 C the carries into bands 32 and 48 step by up to 3.5%, more than the top pair. The
  cause was not investigated.
- The band inputs have no local drivers, so the driving cells see up to 40 fF.
- A band's frequency follows how long its open plates have floated: stepping the checked bands
  downwards in place of upwards moved the fine-0 readings at slow, 125 C by 0.2 to 1.2% (see Bench
  CPU). The bench's readings are those of its own sweep order a few nanoseconds after each step.
- The bench loads `clk` with a kit INVx1 standing for the buffer, because `outbuf` is not among the
  bench's cells.
