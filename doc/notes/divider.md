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
(`p2` to `p0`, `s1`, `s0`, `sync`) enter through kit inverters (INVx1, RVT) inside the cells.

## Prescaler

Three positive-edge flip-flops on `clk` hold the state (a, b, c):

    a <= not (b or (c and mc))
    b <= a or (sync and b and c)
    c <= b

With `mc` low the state runs 100, 110, 011, 001 (divide by 4); with `mc` high it runs 100, 110, 011, 001, 000
(divide by 5). `q` is b, buffered apart from the core loop, so `q` rises on entry to 110. `mc` is sampled only
on the edge that leaves 001, three `clk` periods after the `q` edge that changes it. While `sync` is high the
prescaler stops in 011 (`q` high) as soon as it reaches that state. The illegal states 010, 101 and 111 lead
to the cycle within two periods, and every start state reaches the hold state within six periods
(`make prescaler-states`). The prescaler uses LVT devices; the hold branch of flip-flop b is RVT and small
because it is static.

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

`sync` from the logic goes through a two-flop synchroniser on the falling edges of `clk`, which gives h. The
sequence is:

1. While h is high, `load` is held high, so the next `q` edge loads both counters and sets `div`.
2. A flip-flop on `q` samples h. Once it is set, `syncd` (h and that flip-flop) rises and the prescaler stops in
   011, one `clk` period after the loading `q` edge. The counters now hold the state that follows a reload.
3. When `sync` falls, the falling `clk` edge c0 that captures it releases h one period later. `syncd` falls half
   a period before the next rising edge, and the prescaler leaves 011 on that edge, c0 + 1.5 periods.
4. The prescaler state 011 is entered two periods after a reload edge, so the divider behaves as if the reload
   had happened at c0 - 0.5 periods. The first `div` edge comes N - 0.5 periods after c0.

The asynchronous release places c0 anywhere within one `clk` period after `sync` arrives, so the first `div`
edge falls within a window one `clk` period wide. Because the count from c0 is N - 0.5 periods, the centre of
that window lies one reference period after the ref edge plus a fixed delay (the `sync` path into the
synchroniser and the `q` and `div` delays), the same for every N. The benches release `sync` half a period ahead
of a capturing edge, so their figure is the centre of the window.

Two conditions apply:

- The divider must run free for at least one output period after power-up before the first hold. A `q` edge
  during the supply ramp can set the h flip-flop from an undefined h, and the prescaler then stops before the
  counters are loaded (see Design failures).
- The hold state is kept by dynamic nodes while `q` stays high. Their leakage is small (see Own checks), but a
  hold longer than the 40 ns measured has not been simulated.

## Ports

| Cell | Port | Direction | Description |
|---|---|---|---|
| prescaler45 | clk | in | DCO clock, full swing |
| | mc | in | modulus control, high divides by 5 |
| | sync | in | hold request (`syncd` of pcounter) |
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
| | syncd | out | synchronised hold for the prescaler |

Every cell ends with `vdd vss`.

| Cell | FinFETs in the cell | FinFETs in kit inverters |
|---|---|---|
| prescaler45 | 41 | 0 |
| swallow | 44 | 4 |
| pcounter | 95 | 8 |
| total | 180 | 12 |

## Results

All figures are from the schematic netlists of the three cells (with {cwire} on every local net and the kit's
extracted INVx1), with 15 mV threshold mismatch drawn from fixed seeds. The clock is a PWL source through two kit
inverters (INVx1, INVx3); `p`, `s` and `sync` are PWL sources into the cells' own kit inverters; `div` drives two
kit inverters in place of the TDC input.

The prescaler bench (`benches/prescaler.py`) runs the prescaler alone at 6.9 GHz, loaded on `q` by the FinFET
gates of the counter clock inputs (26 NMOS and 18 PMOS fins), with `mc` low and then high for 10 output periods
each, on seeds 1 to 8. The ratio is averaged over the last 8 periods of each. A further run without mismatch
steps the clock from 6.9 to 30 GHz to find the highest frequency at which both ratios hold.

| Run | Corner | Temperature | div4 | div5 | fmax_ghz | CPU minutes |
|---|---|---|---|---|---|---|
| `signoff sim ... prescaler --corner slow` | slow, 0.665 V | -40 C | 4 | 5 | 24 | 1.7 |
| `signoff sim ... prescaler --corner slow` | slow, 0.665 V | 125 C | 4 | 5 | 21 | 1.6 |
| same script, cwire = 0.3 fF | slow, 0.665 V | -40 C | 4 | 5 | 21 | 2.1 |
| same script, cwire = 0.3 fF | slow, 0.665 V | 125 C | 4 | 5 | 18 | 2.2 |

Doubling every wire load lowers the highest working frequency from 24 to 21 GHz cold and from 21 to 18 GHz hot,
still 2.6 times the 6.9 GHz of the specification. `fmax_ghz` is the last step of the sweep at which both ratios
are exact; it includes the bench's kit inverters in front of `clk`.

The divider bench (`benches/divider.py`) re-aligns the divider once for each N from 12 to 23 on seed 1, with the
clock at N x 250 MHz. It holds `sync` high for 10 `clk` periods, releases it 20 ps after a ref edge (the logic's
register delay), and measures the first `div` edge and the following output period. At slow it also divides
N = 12 and 23 at 6.9 GHz. Seeds 2 to 8 run N = 23 only (at slow, N = 23 at 6.9 GHz). The first `div` edge is
given from one reference period after the ref edge. `mc_settle_ps` is the longest delay from a `q` edge to the
`mc` fall it causes, against the 290 ps allowed at 6.9 GHz.

The TDC is not simulated in the divider deck, because its 568 devices cost most of the run. Instead the bench
runs the nominal tdc cell once at the corner, with `div` lagging by the median first-edge lag of seed 1, and
reads from it the delay of every tap and the TDC's sampling offset. Every first `div` edge is then coded with
that transfer, so `realign_steps` is the code e that the logic would read in its first sample (0 is the lock
point, negative means early). `tdc_step_ps` and `tdc_offset_ps` give the transfer used.

Each row below is from `signoff sim signoff/sustileclock.toml divider --corner CORNER` on commit fc3b70b, on the
schematic; the CPU figure is the bench's own, for one temperature with 8 seeds.

| Corner | Temperature | ratio_err | ratio_err_6g9 | First `div` edge, N = 12 to 23 (ps) | realign_steps, every N | TDC step (ps) | mc_settle_ps | CPU minutes |
|---|---|---|---|---|---|---|---|---|
| tt, 0.70 V | -40 C | 0 | | 54.4 to 55.3 | -13 | 5.92 | 24.3 | 9.2 |
| tt, 0.70 V | 125 C | 0 | | 59.0 to 59.8 | -12 | 6.99 | 27.7 | 6.6 |
| slow, 0.665 V | -40 C | 0 | 0 | 62.5 to 63.5 | -13 | 7.18 | 30.4 | 7.9 |
| slow, 0.665 V | 125 C | 0 | 0 | 67.7 to 68.7 | -13 | 8.45 | 34.6 | 7.8 |
| fast, 0.735 V | -40 C | 0 | | 49.1 to 49.8 | -11 | 5.05 | 20.1 | 8.5 |
| fast, 0.735 V | 125 C | 0 | | 52.8 to 53.5 | -13 | 5.94 | 22.7 | 7.4 |

The first `div` edge moves by under 1.2 ps over N at each corner, so the count from the release does not depend
on N. The centre of the release window is that figure, and its ends lie half a `clk` period either side.

## Own checks

`make prescaler-states` starts the prescaler from each of its eight flip-flop states, set with `.ic` on the
flip-flop outputs and their precharged nodes, at tt, 25 C and 6.9 GHz. Each start is run with `mc` low, `mc` high,
and `sync` high with either `mc`. Without `sync` every start joins the divide-by-4 or divide-by-5 cycle within
two periods (limit 4). With `sync` every start reaches the hold state 011 within six periods (limit 7), the
longest being 101 with `mc` high, which passes through a whole divide-by-5 cycle first. The script prints
`prescaler_state_failures = 0`.

`make counter-leakage` runs the three cells at fast, 125 C and 0.735 V, the leakiest case, with a 3.0 GHz input.
It re-aligns N = 12 and N = 15 once after a 4 ns hold and once after a 40 ns hold, and compares the first `div`
edge and the following period. Both holds give the same ratio and the same first edge to within 0.1 ps. Over the
40 ns hold the q-clocked nodes that keep the counter state drift by up to 110 mV, about 3 mV/ns, and the
closest one (the retiming flip-flop's precharged node) stays 236 mV from vdd/2. At that rate it would reach
vdd/2 after about 100 ns, which has not been simulated. The script prints `counter_leakage_failures = 0`,
`counter_hold_change_mv = 109.7` and `counter_hold_margin_mv = 236.5`.

## Known weak points

- The three cells hold 192 FinFETs with their kit inverters, over the aim of 150. The freeze logic (the h
  flip-flop on `q` and its gate) and the two synchroniser stages account for 31 of them.
- The centre of the re-alignment window lies 11 to 13 TDC steps before the lock point at every corner, not on
  it, because the fixed delay of the `sync` and `div` paths (50 to 70 ps) is shorter than the lag at lock.
  Moving it onto the lock point would need 60 to 80 ps of added delay and would push the late end of the window
  further toward saturation at low N. With a window one `clk` period wide, the late end at fast and N = 12 lies
  about 20 steps after the centre.
- The TDC load on `div` is two kit inverters in the divider deck, not the tdc cell's input.
- The release path from the second synchroniser stage to the prescaler has half a `clk` period. Re-alignment
  has been simulated up to 5.75 GHz at every corner; at 6.9 GHz only division has been simulated.
- Mismatch covers every N on seed 1 only. The other seeds run N = 23 (and, at slow, N = 23 at 6.9 GHz), because
  the full set over eight seeds would cost about 35 CPU-minutes a corner and temperature.
- Power has not been measured.

## Design failures

**Prescaler stopped before the counters were loaded.** The first version held the prescaler with
`syncd` = h and `div`. At power-up `div` can come up high, and in the divider bench at slow, 125 C (seed 7, first
hold after power-up) the prescaler stopped at once, with the counters never loaded. After the release the first
period was wrong. Fix: `syncd` is h and a flip-flop on `q` that samples h, so the prescaler stops only after a
`q` edge at which `load` was high.

**Undefined h latched during the supply ramp.** With that fix, the divider bench at fast, 125 C (seed 4) still
released one output period early, because the only `q` edge before the first hold came during the 100 ps supply
ramp and latched an undefined h. Fix: none in the circuit. The divider must run free for at least one output
period before the first hold, so the logic's start-up sequence must keep `sync` low that long. The divider bench
now runs it free for 2 ns first.

**Held nodes kicked by the output stage.** The retention check showed the precharged node of the retiming
flip-flop dropping from 0.74 V to 0.52 V at the loading `q` edge, and then to 0.46 V over a 40 ns hold at fast,
125 C. The falling output coupled into it through the gate of the output-stage transistor, whose drain was the
output. Fix: in every q-clocked flip-flop the clock transistor of the output stage sits next to the output, and
the retiming flip-flop's output pull-up went from 3 to 2 fins. The closest held node is now 236 mV from vdd/2
after 40 ns.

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
