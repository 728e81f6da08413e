# Closed loop in ngspice

The loop benches (`benches/loop.py`) close the loop in ngspice around the control logic, which runs in
Icarus through d_cosim. Each analog block is either its transistor cell or a behavioural model inside the
logic simulator, so the loop can be closed on behavioural blocks and then on transistors one block at a
time. The `settle` bench runs the whole loop on transistors at the typical corner and feeds the lock_tt and
lock_tt_flag rows.

## Co-simulation

`benches/loop_cosim.sv` is the top that d_cosim loads. It holds the logic's own wrapper
(`benches/ctrl_cosim.sv`, which performs the bench's register writes), the behavioural blocks
(`benches/loop_model.sv`) and the reference generator. Its port bit order is given in its first comment.

| Part | Model |
|---|---|
| DCO | frequency linear in the fine code between the measured fine 0 and 255 of each band, and for the lock band a line through two codes measured with the DCO's loop loads. Edges fall on the nearest picosecond of the exact phase |
| divider | counts N DCO edges, releases two DCO edges after `sync` falls, with a latency that centres its one-period release window on the lock point |
| TDC | the ref-to-div delay divided by the measured step of the transistor TDC at the corner, 40 steps with saturation and the sign |

The reference is made in the co-simulation top and reaches the analog side through a 200 Ohm source
resistance and two kit inverters, like any clock of a bench. This lets the bench set the phase error that a
run starts from: from the first two samples after the release of `sync`, the next rising edge is moved so
that the error reads START_ERROR (10 steps), and the sample between is skipped because it still shows the old
phase. The register writes run on a 1 GHz reference, which saves 24 ns of simulated time while the loop is
still open.

Every bridge into the logic has equal high and low thresholds (vdd/2), so the logic never sees an unknown
level (see the design failures below). Outputs leave the logic through dac_bridge with 15 ps edges. The TDC
word is loaded by 0.6 fF on each bit, the pin capacitance of a flip-flop's data input.

## Settling run

The `settle` bench runs at tt, N = 12, in these steps.

| Step | What runs | Result at tt (final design, see the table below) |
|---|---|---|
| range and band | the transistor DCO: the four range check codes, every band at fine 0 and 255 | range 2, band 22 |
| lock code | the transistor DCO with the output buffer into 30 fF and the divider at N = 12, two codes 8 apart, 8 ns windows | fine code 143.24 |
| TDC step | one nominal TDC run at a 90 ps lag | 6.41 ps, G = 0.196, k = 1.430 |
| behavioural run | DCO, divider and TDC behavioural, fitted above; the control logic from the preset | locks, hold 1 step |
| transistor run | every analog block on transistors from the behavioural run's codes | see below |

The transistor run starts with `uic` from the DCO's initial conditions and every other node at 0 V, because
the operating point of the whole loop does not solve. It lasts 72 reference periods (288 ns) and is judged
from the first sample after the phase corrections: `hold_steps` is the largest abs(e) over the last 16
samples and `locked` the lock flag at the end.

## Results

| Run | Start (steps) | Settled within 2 steps at sample | Lock flag | Hold (steps) | CPU (min) |
|---|---|---|---|---|---|
| settle, transistor run, first-cut DCO with the shunt DAC | 9 | 19 | 1 | 1 | 46.3 |
| settle, transistor run, segmented fine DAC (commit 1775f07 cells, as on main) | 11 | 18 | 1 | 1 | 73.4 |

The CPU figure covers the whole bench (DCO table, lock code, TDC step, both runs); the run took 75 minutes
of wall time. In the segmented-DAC run the behavioural run settled at sample 21 and locked with a hold of
1 step, and the logic ran ahead of the analog time 282 times, each by less than the 20 ps allowed. The
segmented DAC's decoder and 19 fine cells made the transistor run about 60% longer.

## Closing the loop a block at a time

`signoff sim signoff/sustileclock.toml swaps --corner tt` runs the loop on behavioural blocks and then with
each block alone on transistors, from the codes of the `settle` bench's first steps.

| Run | Start (steps) | Settled at sample | Lock flag | Hold (steps) | CPU (min) |
|---|---|---|---|---|---|
| all behavioural | 12 | 21 | 1 | 1 | 1.0 |
| DCO on transistors | 10 | 21 | 1 | 1 | 12.7 |
| divider on transistors | 10 | 18 | 1 | 1 | 8.6 |
| TDC on transistors | 11 | 20 | 1 | 1 | 17.4 |

These runs are from commit 9aa0413 (the segmented fine DAC), 46 CPU-minutes in all. The divider run
stopped once on the time step at 4 ps and was repeated at 3 ps. In the DCO run the logic ran ahead of the
analog time 22 times, by less than the 20 ps allowed. An earlier version of the table, on the first-cut DCO
with the shunt DAC, had the DCO run lock with a hold of 0 steps in 3.7 CPU-minutes; the 19 fine cells and the
decoder of the segmented DAC made that run more than three times as long.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| In the first co-simulation the error wandered between -3 and -7 steps for 100 cycles and lock never set | the fine code was the rounded filter output, so the proportional path had to build up 0.5 / (Kp x k) steps before the code moved | the logic dithers the fine code by first-order error feedback (control-logic notes) |
| Some reference edges clocked the logic twice | adc_bridge with 0.3 and 0.4 V thresholds passes through the unknown state, and Icarus takes 0 to x and x to 1 as two rising edges | one threshold, vdd/2, on every bridge into the logic |
| The behavioural loop's first sample read -53 steps and the run never locked | the behavioural divider released one DCO period early, so its release window sat off the lock point, and the second phase correction read the sample that still showed the old phase | centre the behavioural divider's window on the lock point; skip the sample after a correction |
| The first transistor run settled to -5 steps and stayed beyond 2 steps for 40 cycles, so lock never set | the preset fine code came from 1.5-period windows of the DCO bench and was 1.5 codes off, which the integrator (Ki = Kp / 64) removes only over about a hundred cycles | find the lock code with the DCO's real loads and 8 ns windows |
| The `quick` bench stopped on an unknown subcircuit `prescaler45` | the lock-code search was changed to load the DCO with the divider, but the bench's cell list still lacked the divider cells | list prescaler45, swallow and pcounter among the quick bench's cells |
| The operating point of the whole loop failed | it does not solve with the ring, the dynamic divider and the TDC together | start with `uic` and the DCO's initial conditions |
| ngspice gave up with 'timestep too small' at steps above 4 ps | the kit's models, as noted for this kit | largest step 4 ps, and the run repeated at 3 and 2 ps after such a stop |
| A behavioural run with the transistor TDC took over 16 CPU-minutes | the TDC is evaluated at every time point | the behavioural run of the settle bench uses the behavioural TDC; the swaps bench runs the transistor TDC alone |

The Icarus shim of d_cosim prints 'time reversal' when ngspice steps back after the logic has advanced. The
logic then runs a few picoseconds ahead of the analog time, which none of its registers can see. The bench
counts these messages and voids a run if one exceeds 20 ps.
