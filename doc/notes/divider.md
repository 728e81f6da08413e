# Pulse-swallow divider

The feedback divider divides the DCO clock by N = 4P + S, with P = N div 4 (3 to 5) and S = N mod 4 (0 to 3).
It is built from three cells. `prescaler45` divides `clk` by 5 while `mc` is high and by 4 while it is low.
`swallow` holds `mc` high for the first S prescaler cycles of each output period. `pcounter` counts P prescaler
cycles, reloads both counters, retimes the terminal count into `div` and handles re-alignment. Both counters are
clocked directly by the prescaler output `q`, as in "Implementation of a Programmable High Speed Divider for a 2.4 GHz
CMOS Integer-N Frequency Synthesizer", section 2, without its divide-by-8 stage.

Every flip-flop is a true single-phase-clock (TSPC) flip-flop of three stages, with the next-state logic merged
into its first stage. The output of such a flip-flop is the first-stage gate's value at the clock edge, so each
state bit is stored in whichever polarity its gate can produce from the available signals. The logic's inputs
(`p2` to `p0`, `s1`, `s0`, `sync`) enter through kit inverters (INVx1, RVT) inside the cells. Every device line
carries its junction areas, nfin times 4.4e-16 m2 and 54 nm a fin (fin_area and fin_perimeter).

## Prescaler

Three positive-edge flip-flops on `clk` hold the state (a, b, c):

    a <= not (b or (c and mc) or sync)
    b <= a and not sync
    c <= b or sync

With `mc` low the state runs 100, 110, 011, 001 (divide by 4); with `mc` high it runs 100, 110, 011, 001, 000
(divide by 5). `q` is b, buffered apart from the core loop, so `q` rises on entry to 110. `mc` is sampled only
on the edge that leaves 001, three `clk` periods after the `q` edge that changes it. A `clk` edge with `sync`
high puts the prescaler in 001 from any state, which is the state that a running prescaler holds two periods
after a `q` edge. The illegal states 010, 101 and 111 lead to the cycle within two periods
(`make prescaler-states`). The prescaler uses LVT devices.

## Swallow counter

Two flip-flops on `q` hold the count sc1, sc0. On a `q` edge with `load` high they take S; otherwise they count
down and stop at zero. `mc` is the NAND of the two inverted bits, so it is high while the count is above zero.
A cycle that starts with the count above zero is a divide-by-5 cycle, which gives S of them after each reload.

## P counter

The P count is a three-bit Johnson (twisted-ring) counter j0, j1, j2 on `q`, which needs no next-state logic
beyond the load multiplexer. The reload value depends on P so that the counter always reaches state 100 in the
last prescaler cycle of the output period:

| P | Reload state j0 j1 j2 | States of one output period |
|---|---|---|
| 3 | 001 | 001, 000, 100 |
| 4 | 011 | 011, 001, 000, 100 |
| 5 | 111 | 111, 011, 001, 000, 100 |

`load` is the decode of state 100 (j0 and not j1), or the hold request h. It selects the reload values in both
counters at the next `q` edge. The retiming flip-flop on `q` samples `load`, so `div` rises on the reload edge,
one `q` edge delay after `clk` for every N, and stays high for the first prescaler cycle of the period. The
illegal Johnson states 010 and 101 lead to a reload within two cycles.

## Re-alignment

`sync` from the logic goes through a synchroniser of three stages on the falling edges of `clk`: s1, then h,
then h3, each one period behind the one before. While h is high the prescaler keeps running, `load` is held
high, and every `q` edge loads both counters with the same state, so the counters hold the state that follows a
reload whatever they held before. `div` stays high. The sequence at the release is:

1. When `sync` falls, the falling `clk` edge c0 captures it in s1, and h falls one period later, at c0 + 1.
2. `syncd` (not h and h3) is high from c0 + 1 to c0 + 2. The rising edge at c0 + 1.5 is the only one that it
   covers, and it puts the prescaler in 001.
3. A running prescaler is in 001 two periods after a reload edge, so the divider behaves as if the reload had
   happened at c0 - 0.5 periods. The first `div` edge comes N - 0.5 periods after c0.

The last `q` edge that can reload the counters comes at c0 + 0.5, half a period before h falls, and the edge
at c0 + 1.5 cannot raise `q`, so the counters' state at the release never depends on a race. The rise of
`syncd` has half a period from the falling edge of c0 + 1 and its fall has half a period from that of c0 + 2.

The asynchronous release places c0 anywhere within one `clk` period after `sync` arrives, so the first `div`
edge falls within a window one `clk` period wide. Because the count from c0 is N - 0.5 periods, the centre of
that window lies one reference period after the ref edge plus a fixed delay (the `sync` path into the
synchroniser and the `q` and `div` delays), the same for every N. The window's ends lie half a `clk` period
either side of its centre.

## Power-up

The logic holds `sync` high from reset, so the divider must reach its known state under that held `sync` from
whatever state it powers up in. No state holds the prescaler while h is high: h rises within two falling `clk`
edges of power-up, illegal prescaler states leave within two periods, and the next `q` edge loads the
counters. A `syncd` that powers up high lasts one period at most, because the first falling edge sets s1 and
then h3 follows h.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| prescaler45 | clk | in | DCO clock, full swing |
| | mc | in | modulus control, high divides by 5 |
| | sync | in | force into state 001 (`syncd` of pcounter) |
| | q | out | prescaler output, rises on entry to state 110 |
| swallow | q | in | counter clock |
| | s1, s0 | in | S from the logic, through kit inverters |
| | load | in | reload select from pcounter |
| | mc | out | modulus control |
| pcounter | q | in | counter clock |
| | clk | in | DCO clock for the synchroniser |
| | p2, p1, p0 | in | P from the logic, through kit inverters |
| | sync | in | re-alignment request from the logic, through a kit inverter |
| | load | out | reload select for both counters |
| | div | out | divided clock to the TDC; the rising edge is the timing edge |
| | syncd | out | one-period force pulse for the prescaler at the release |

Every cell ends with `vdd vss`.

| Cell | FinFETs in the cell | FinFETs in kit inverters |
|---|---|---|
| prescaler45 | 39 | 0 |
| swallow | 44 | 4 |
| pcounter | 95 | 8 |
| total | 178 | 12 |

## Results

All figures are from the schematic netlists of the three cells (with {cwire} on every local net, junction areas on
every device and the kit's extracted INVx1), with 15 mV threshold mismatch drawn from fixed seeds. The clock is a
PWL source through two kit inverters (INVx1, INVx3), and `div` drives two kit inverters in place of the TDC input.
In the divider runs from this commit on, `p2` to `p0`, `s1`, `s0` and `sync` reach the cells as the loop deck
drives them, each from a kit INVx1 on a steady supply of the logic's own, with a {cwire} wire load on the port. The
PWL sources drive only those inverters' inputs, with the inverted levels. The runs before drove the ports straight
from the PWL sources. Every ratio figure is the single output period whose count of `clk` edges lies farthest from
its target, so periods of 3, 5, 3 and 5 clocks read 3, never a mean of 4.

### Prescaler

The prescaler bench (`benches/prescaler.py`) runs the prescaler alone at 6.9 GHz, loaded on `q` by the FinFET
gates of the counter clock inputs (26 NMOS and 18 PMOS fins), with `mc` low and then high for 12 output periods
each, on seeds 1 to 8. The periods after the first two are counted one by one. A further run without mismatch
steps the clock from 6.9 to 30 GHz to find the highest frequency at which every period of both ratios is exact
(`fmax_ghz`, in 3 GHz steps, with the bench's kit inverters in front of `clk`).

| Design | Run | Temperature | div4 | div5 | fmax_ghz | CPU minutes |
|---|---|---|---|---|---|---|
| frozen hold, no junction areas | commit fc3b70b | -40 C | 4 | 5 | 24 | 1.7 |
| frozen hold, no junction areas | commit fc3b70b | 125 C | 4 | 5 | 21 | 1.6 |
| frozen hold, junction areas | commit eebe798 | -40 C | 4 | 5 | 21 | 2.5 |
| frozen hold, junction areas | commit eebe798 | 125 C | 4 | 5 | 18 | 2.5 |
| forced release, junction areas | commit 6c7d9a6 | -40 C | 4 | 5 | 18 | 2.4 |
| forced release, junction areas | commit 6c7d9a6 | 125 C | 4 | 5 | 15 | 2.2 |

Every run is `signoff sim signoff/sustileclock.toml prescaler --corner slow` (0.665 V). The junction areas cost
one sweep step at each temperature, and the force devices one more, mostly through the four-high stack of
flip-flop A. The highest working frequency at slow, 125 C is 15 GHz, 2.2 times the 6.9 GHz of the
specification and twice the DCO's highest frequency in the box.

### Divider

The divider bench (`benches/divider.py`) holds `sync` high from power-up, with every node at 0 V while vdd
ramps in 100 ps. It re-aligns the divider once for each N from 12 to 23 on seed 1, with the clock at N x 250
MHz. Each hold lasts 10 `clk` periods, and the release comes 20 ps after a ref edge (the logic's register
delay), half a period before a capturing edge, which is the centre of the release window. The bench measures
the first `div` edge and the following output period. At slow it also divides N = 12 and 23 at 6.9 GHz. Seeds
2 to 8 run N = 23 only (at slow, N = 23 at 6.9 GHz). The first `div` edge is given from one reference period
after the ref edge. `mc_settle_ps` is the longest delay from a `q` edge to the `mc` fall it causes, against
the 290 ps allowed at 6.9 GHz.

The TDC is not simulated in the divider deck, because its 568 devices cost most of the run. Instead the bench
runs the nominal tdc cell once at the corner, with `div` lagging by the median first-edge lag of seed 1, and
reads from it the delay of every tap and the TDC's sampling offset. Every first `div` edge is then coded with
that transfer, so `realign_steps` is the code e that the logic would read in its first sample (0 is the lock
point, negative means early, +20 and -60 are saturation).

The release window's ends lie half a `clk` period either side of the centre. `realign_early_steps` and
`realign_late_steps` code the centre moved by that much, with taps counted on past the end of the chain at
the mean step, so that a late end beyond saturation reads above +20. They are the worst over N and seeds,
and `realign_saturated` counts the ends that the logic would read as saturated. One more release at N = 12
comes 0.6 of a period after the centre, so that the next edge captures it 0.1 of a period inside the late
end. `realign_late_check_ps` is its first `div` edge less the centre plus 0.4 of a period.

The bench then powers the divider up in each state of the table below, with N = 12 and N = 23 on seed 1, and
re-aligns it once. A case fails when its first `div` edge lies half a `clk` period or more from that of the
same N after the supply ramp, or when the period after it is wrong. `powerup_failures` counts them.

| State | s1, hn, h3n | Prescaler a, b, c | What it tests |
|---|---|---|---|
| synchronised | 1, 0, 0 | 011 | `sync` through the synchroniser, prescaler in the old hold state with `q` high |
| forcing | 1, 1, 0 | 001 | `syncd` high at t = 0, prescaler held at the start |
| illegal | 0, 0, 1 | 111 | illegal prescaler state, h high before s1 |
| cleared | 0, 1, 1 | 010 | h low, prescaler in an illegal state with `q` high |

In every state the counters start in Johnson state 110, which is the reload state of no P, with the swallow
count at the complement of S and `div` low.

Before the change, the bench ran the divider free for 2 ns before its first hold, and its ratio figures were means.
Without junction areas (commit fc3b70b) the same bench gave every ratio exact, first `div` edges of 49.1 to 68.7 ps
and centre codes of -11 to -13 at every corner. Each row below is one temperature of `signoff sim
signoff/sustileclock.toml divider --corner CORNER`, with the CPU minutes that the bench printed.

| Design | Corner | Temperature | ratio_err | ratio_err_6g9 | First `div` edge (ps) | realign_steps | TDC step (ps) | mc_settle_ps | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|
| frozen hold, commit eebe798 | tt, 0.70 V | -40 C | 0 | | 57.5 to 58.0 | -13 | 6.64 | 29.4 | 7.9 |
| | tt, 0.70 V | 125 C | 0 | | 61.6 to 62.4 | -13 | 7.78 | 32.9 | 6.4 |
| | slow, 0.665 V | -40 C | 0 | 0 | 66.5 to 67.2 | -13 | 8.13 | 37.3 | 7.9 |
| | slow, 0.665 V | 125 C | stopped | | see below | | | | not printed |
| | fast, 0.735 V | -40 C | 0 | | 51.0 to 51.7 | -13 | 5.56 | 23.6 | 6.9 |
| | fast, 0.735 V | 125 C | 0 | | 55.2 to 56.0 | -12 | 6.51 | 26.6 | 6.2 |
| forced release, commit e3b4e02 | slow, 0.665 V | -40 C | 0 | 0 | 67.2 to 67.9 | -13 | 8.14 | 36.4 | 9.1 |
| | slow, 0.665 V | 125 C | 0 | 0 | 73.3 to 74.4 | -13 | 9.53 | 41.0 | 9.6 |
| forced release, commit 48cafe1 | tt, 0.70 V | -40 C | 0 | | 58.0 to 58.5 | -11 | 6.64 | 28.5 | 10.3 |
| | tt, 0.70 V | 125 C | 0 | | 62.5 to 63.7 | -13 | 7.78 | 32.0 | 8.1 |
| | fast, 0.735 V | -40 C | 0 | | 51.5 to 52.4 | -13 | 5.56 | 22.7 | 8.4 |
| | fast, 0.735 V | 125 C | 0 | | 56.0 to 56.8 | -12 | 6.51 | 25.8 | 8.8 |

At slow, 125 C the design with the frozen hold released N = 21 one `clk` period early and N = 22 two periods
early (first `div` edges at -117 and -290 ps; the other N at 71.9 to 73.0 ps), and the bench stopped when it
found those edges on the wrong side of ref for its TDC transfer (see Design failures).

The power-up decks and the late release add about 2 CPU-minutes to each run. With the forced release, every
run printed `powerup_failures = 0`, so every power-up state re-aligned to the same first `div` edge as the
supply ramp, within 0.01 of a `clk` period, with a correct period after it.
`realign_late_check_ps` lay between -0.6 and -0.1 ps in every run, so the late end moves the first `div` edge
by exactly the shift of the release. The ratio figures are `divider.ratio_err` and `divider.ratio_err_6g9`,
the worst period's count less N over every N and seed (0 means that every period was exact).

The TDC transfer that codes the edges comes from one nominal run at the median lag, and it is read to about
two steps. At tt, -40 C the runs of both designs put the median lag at 57.8 and 58.3 ps, yet the TDC word had
7 and 9 ones, which moved the sampling offset from 55.6 to 68.4 ps and the centre code from -13 to -11.

The first `div` edge moves by at most 1.2 ps over N at each corner, so the count from the release does not
depend on N. The forced release moved it by 1.3 ps at most against the frozen hold.

The window ends for the logic, from the runs above:

| Corner | Temperature | Centre | Early end, worst (N) | Late end, worst (N) | Late end at N = 23 | Saturated ends |
|---|---|---|---|---|---|---|
| tt, 0.70 V | -40 C | -11 | -37 (12) | +14 (12) | +2 | 0 |
| tt, 0.70 V | 125 C | -13 | -32 (12) | +8 (12) | -2 | 0 |
| slow, 0.665 V | -40 C | -13 | -31 (12) | +8 (12) | -2 | 0 |
| slow, 0.665 V | 125 C | -13 | -29 (12) | +4 (12) | -4 | 0 |
| fast, 0.735 V | -40 C | -13 | -38 (12) | +17 (12) | +3 | 0 |
| fast, 0.735 V | 125 C | -12 | -36 (12) | +14 (12) | +1 | 0 |

The ends widen toward low N, where a `clk` period is longest, and toward a small TDC step. No end reached
saturation in these runs, but the late end at fast, -40 C and N = 12 lies 3 steps short of +20, and the two
steps by which the TDC transfer is read (see above) bring it close. The logic must therefore not take a
saturated first sample as its verdict when the later samples stay in range. At the early end `div` leads ref
at low N, which the logic reads as e below -20.

#### Port drivers

The kit driver lets `sync` fall about 7 ps after its source edge at tt (6.8 ps at -40 C and 7.1 ps at 125 C, one
INVx1 into its wire load and the cell's own inverter). The bench starts every `sync` source edge 7 ps early, so
that the release still reaches the cells 20 ps after the ref source edge, where the window's centre and the late
check assume it. In seed 1's decks `sync` crossed half the supply 4.3 to 5.0 ps after the intended release, against
4.7 to 5.1 ps with the ideal sources. `p` and `s` change 0.2 ns into a hold of at least 1.7 ns, so their driver
delay needs no allowance. The power-up decks start the six ports at the levels that the logic holds from reset,
since the driven ports would otherwise start at 0 V.

You can compare the two drives in the table below. Both runs are `signoff sim signoff/sustileclock.toml divider
--corner tt` on the schematic, run c7/divider-before on commit 9cf3662 with the ideal sources and run c7/divider on
the bench of this commit with the drivers. The first `div` edge is the range over N on seed 1.

| Drive | Temperature | ratio_err | powerup_failures | First `div` edge (ps) | realign_steps | realign_early_steps | realign_late_steps | realign_saturated | realign_late_check_ps | mc_settle_ps | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ideal sources | -40 C | 0 | 0 | 57.4 to 57.9 | -10 | -38 | +29 | 1 | -0.45 | 28.5 | 5.5 |
| kit drivers | -40 C | 0 | 0 | 57.6 to 58.1 | -10 | -38 | +29 | 1 | -0.42 | 28.5 | 5.7 |
| ideal sources | 125 C | 0 | 0 | 61.9 to 62.8 | -11 | -34 | +10 | 0 | -0.45 | 31.9 | 5.3 |
| kit drivers | 125 C | 0 | 0 | 62.3 to 63.2 | -11 | -34 | +10 | 0 | -0.43 | 31.9 | 5.6 |

The drivers moved every first `div` edge 0.2 to 0.4 ps later and changed no code and no row. The runs took 0.15 and
0.35 CPU-minutes more at -40 and 125 C, on a machine that was running other simulations at the time. The TDC
transfer was the same within 0.3 ps of sampling offset (steps 6.76 and 8.04 ps). `divider_6g9` runs at slow only,
and the slow and fast corners were not run with the drivers. Neither were `make counter-leakage` and the divider
crossings, which build their decks from the same bench code and so now drive the ports the same way.

In both runs seed 3 at -40 C released N = 23 one `clk` period late (first `div` edge +232.7 and +232.9 ps against
58.0 to 59.3 ps on the other seeds), so its first sample reads +16 and its late end +29, beyond saturation. The
drive did not cause it, and the cause is given under Known weak points.

### Fault

`tests/faults/prescaler_clock_swapped.patch` clocks flip-flop C of the prescaler on the complement of `clk`.
On a copy of commit 4d5e55f with the patch applied, `signoff sim signoff/sustileclock.toml prescaler --corner
slow` read div4 = 4 and div5 = 4 at both temperatures, so `prescaler_div5` fails and `prescaler_div4` holds.
The run took 4.5 CPU-minutes (4 minutes 51 seconds of wall time).

## Own checks

`make prescaler-states` starts the prescaler from each of its eight flip-flop states, set with `.ic` on the
flip-flop outputs and their precharged nodes, at tt, 25 C and 6.9 GHz. Each start is run with `mc` low, `mc` high,
and `sync` high with either `mc`. Without `sync` every start must join the divide-by-4 or divide-by-5 cycle
within two periods (limit 4). With `sync` every start must be in 001 after the first edge (limit 1). The script
prints `prescaler_state_failures`.

`make counter-leakage` runs the three cells at fast, 125 C and 0.735 V, the leakiest case, with a 3.0 GHz input.
It re-aligns N = 12 and N = 15 once after a 3.3 ns hold and once after a 40 ns hold, and compares the first `div`
edge and the following periods. The counters now reload on every `q` edge of a hold, so their outputs are
refreshed every prescaler cycle.

Run on commit 3e73c83, `make prescaler-states` printed `prescaler_state_failures = 0` in 0.7 CPU-minutes. Every
start with `sync` high was in 001 after the first edge, and without `sync` the longest start (101 with `mc` high)
joined its cycle after two periods. The check ignores `clk` crossings in the first 0.1 ns, because the initial
levels pulled `clk` through vdd / 2 for a few ps in one case and the check had read that as an edge.

The same check shows the held outputs of flip-flops B and C sagging in the clock-low phase, bn to about 0.57 V
and c to about 0.52 V at tt, by charge sharing with the node between their output-stage transistors. The
prescaler keeps the clock transistor of the output stage next to ground, unlike the counters, and its rows
hold with that sag, so it was left as it is.

Run on commit 48cafe1 (3.0 CPU-minutes), `make counter-leakage` printed `counter_leakage_failures = 0`: both
holds gave every period exact and the same first `div` edge to within 0.3 ps. The counter outputs stay within
30 mV of their levels through the 40 ns hold. `counter_hold_margin_mv` (38 mV) and `counter_hold_change_mv`
(42 mV) now read the dip of a stored 1 at each reload edge of the hold, about 20 ps long, when `q` rises before
the second stage has discharged. The same dip comes at every `q` edge in counting and has never changed a count.

## Known weak points

- The three cells hold 190 FinFETs with their kit inverters, over the aim of 150. The synchroniser's three
  stages and the force gate account for 31 of them.
- The centre of the re-alignment window lies 11 to 13 TDC steps before the lock point at every corner, not on
  it, because the fixed delay of the `sync` and `div` paths (about 50 to 75 ps) is shorter than the lag at
  lock. At low N and a small TDC step the late end of the window comes within 3 steps of saturation (see
  Results), so the logic must not take a saturated first sample as its verdict when the later samples stay
  in range.
- The third synchroniser stage can hold the force one edge too long. In the TSPC stage of h3n the node between
  the two pull-up devices of ys3 (`ps5`) stays at vdd once `xs3` has risen, and at the falling `clk` edge that
  should end the force it shares its charge with ys3, which rose to 0.34 V on seeds 2 and 3 at tt, -40 C (decks of
  run c7/divider, probed again). On seed 2 h3n still rose and `syncd` fell. On seed 3 h3n stalled near 0.37 V,
  `syncd` stayed at 0.6 V through the next rising edge, the prescaler was forced twice, and the release came one
  `clk` period late. No row sees it, because the period after the release is still right. Putting the `clk`
  device of that pull-up next to vdd, with the `xs3` device next to ys3, should remove the shared charge, but it
  has not been simulated. The first two stages use the same order, and the cells have not been changed yet.
- The window's ends are the centre run moved by half a `clk` period, checked by one simulated late release at
  N = 12. The synchroniser's setup time moves both ends by a few ps and has not been simulated.
- An early end at which `div` leads is coded with the transfer measured with ref leading. Both run down the
  same chain, but the sampling offset with `div` leading has not been measured.
- The TDC load on `div` is two kit inverters in the divider deck, not the tdc cell's input.
- The prescaler runs through every hold, so it draws its running power while `sync` is high.
- The force edge has half a `clk` period for each end of `syncd`. Re-alignment has been simulated up to
  5.75 GHz at every corner; at 6.9 GHz only division has been simulated.
- Mismatch covers every N on seed 1 only. The other seeds run N = 23 (and, at slow, N = 23 at 6.9 GHz), because
  the full set over eight seeds would cost about 35 CPU-minutes a corner and temperature. The power-up states
  run on seed 1.
- Power has not been measured.

## Design failures

**Prescaler stopped before the counters were loaded.** The first version held the prescaler with
`syncd` = h and `div`. At power-up `div` can come up high, and in the divider bench at slow, 125 C (seed 7, first
hold after power-up) the prescaler stopped at once, with the counters never loaded. After the release the first
period was wrong. Fix: `syncd` became h and a flip-flop on `q` that sampled h (hq), so that the prescaler
stopped only after a `q` edge at which `load` was high.

**Undefined h latched during the supply ramp.** With that fix, the divider bench at fast, 125 C (seed 4) still
released one output period early, because the only `q` edge before the first hold came during the 100 ps supply
ramp and latched an undefined h. The circuit was not changed then, and the bench ran the divider free for 2 ns
before its first hold. The logic holds `sync` from reset, so that free run never happens in the IP.

**Frozen prescaler with unloaded counters after power-up.** With `sync` high from t = 0, hq powered up at 1 and
the prescaler powered up in its hold state 011, the prescaler stayed frozen and no `q` edge ever loaded the
counters. A run of the divider deck at slow, 125 C, seed 1, N = 23, from that state gave its first `div` edge
one `clk` period (174 ps) late, against the same edge from hq at 0. The cause is not hq alone. While the
prescaler is frozen with `q` high, every counter state is a stable state, so no flip-flop can tell loaded
counters from counters that powered up that way. Fix: the prescaler is never frozen. It runs through the hold,
so every `q` edge reloads the counters, and `syncd` forces it into 001 at one edge after the release. hq and
its gate were removed, and a third synchroniser stage times the force.

**hq set while load was still low.** With junction areas on every device, the divider bench at slow, 125 C (seed 1)
released N = 21 one `clk` period early and N = 22 two periods early (first `div` edges at -117 and -290 ps against
72 ps), and the bench stopped at the TDC coding. In both holds the first `q` edge came only about 48 ps after
`load` rose. hq, which samples h directly, caught it, but the counters' first stages had not settled on the reload
values, so the prescaler froze with the counters unloaded. The redesign above removes the race, because a `q` edge
that misses `load` is followed by others before the release.

**Held nodes kicked by the output stage.** The retention check showed the precharged node of the retiming
flip-flop dropping from 0.74 V to 0.52 V at the loading `q` edge, and then to 0.46 V over a 40 ns hold at fast,
125 C. The falling output coupled into it through the gate of the output-stage transistor, whose drain was the
output. Fix: in every q-clocked flip-flop the clock transistor of the output stage sits next to the output, and
the retiming flip-flop's output pull-up went from 3 to 2 fins.

**Simulator stops.** ngspice stopped with "timestep too small" with a 5 ps maximum step, and at fast, -40 C
also with 3 ps, now and then at a `div` edge. The default charge tolerance (10 fC) is far above the charge of
any node here, so only the step bound limited the step, and the retries at 2.5 to 1.5 ps took the fast, -40 C
run past 30 minutes, which voided it in CI. Fix: the divider decks run with KLU and a charge tolerance near a
node's charge (`chgtol=1e-16`) at a 4 ps bound, so the step follows the edges. A deck that still stops keeps
the cases that finished, and the cases left run again with `chgtol=5e-17` at 5 ps, then `chgtol=1e-17` at
3 ps. Any other error fails the run.

**TDC in the divider deck.** With the tdc cell on `div`, seed 1 cost about 18 CPU-minutes a run, over the
10-minute budget. Fix: the divider deck loads `div` with two kit inverters, and the first edges are coded with
the transfer of a separate nominal TDC run (see Results).

**Mean ratios.** The benches first held the mean count over a window, which reads 4.000 for periods of 3, 5,
3 and 5 clocks. Fix: every ratio figure is the single period farthest from its target (see Results).

**Fault run stopped by the sweep.** With the clock-phase fault planted, the prescaler bench exited with an error
because no swept frequency divided correctly, so signoff read the ratio rows as not measured instead of failed.
Fix: the bench gives the ratios and leaves out `fmax_ghz` when the sweep fails at its lowest step.

**Power-up decks at a wider step bound.** To cut CI's CPU, the power-up decks were run at an 8 ps step
bound in place of 4 ps, which at tt moved no verdict (runs cpu/divider-before and cpu/divider-after). In
the clean-clone CI run on commit bbb91fa all four N = 12 power-up states at slow, -40 C then released one
`clk` period late (powerup_failures 4). The same deck of the synchronised state at 4 ps put `syncd`'s fall
128 ps sooner (4.539 against 4.667 ns) and the first `div` edge on time. The third synchroniser stage
resolves within about one step bound of the `clk` edge there, so the step sets the verdict. The decks stay
at 4 ps, and runs div-slow and div-fast of this commit gave powerup_failures 0 at slow and fast, both
temperatures. The margin itself is the weak point under divider-force-end.
