# Closed loop in ngspice

The loop benches (`benches/loop.py`) close the loop in ngspice around the control logic, which runs in
Icarus through d_cosim. Each analog block is either its transistor cell or a behavioural model inside the
logic simulator, so the loop can be closed on behavioural blocks and then on transistors one block at a
time. Three benches use the same deck.

| Bench | Corners | What it runs | Rows |
|---|---|---|---|
| settle | tt | the whole loop on transistors at N = 12, from a phase step until the lock flag rises | lock_tt, lock_tt_flag, agreement_tt |
| loop | tt, slow, fast | the settling run on behavioural blocks at N = 12, then ten reference cycles on transistors alone at N = 23 | lock_settle, lock_settle_flag, lock_count, lock_sign, ref_spur, power, agreement_cycles |
| quick, swaps | tt | the behavioural run alone, and each block alone on transistors | none |

## Co-simulation

`benches/loop_cosim.sv` is the top that d_cosim loads. It holds the logic's own wrapper
(`benches/ctrl_cosim.sv`, which performs the bench's register writes), the behavioural blocks
(`benches/loop_model.sv`) and the reference generator. Its port bit order is given in its first comment.

| Part | Model |
|---|---|
| DCO | frequency linear in the fine code between the measured fine 0 and 255 of each measured band, and for the lock band a line through the loaded lock code with the band's local gain. Edges fall on the nearest picosecond of the exact phase |
| divider | counts N DCO edges, releases two DCO edges after `sync` falls, with a latency that centres its one-period release window on the lock point |
| TDC | the ref-to-div delay divided by the measured step of the transistor TDC at the corner, 40 steps with saturation and the sign |

Note that every event of the logic simulator is a breakpoint of the analog run. The behavioural DCO runs
on in the logic even while a transistor DCO drives the divider, so the loop bench's ten-cycle run sets
DCO_IDLE, which leaves its clock low (see the CPU of the loop bench).

The logic drives the analog top as its own flip-flops would. Range, band, fine, P, S and sync leave the
logic inverted, and each reaches its port through one INVx1_ASAP7_75t_R with a wire load of cwire on the
port. These inverters, the two reference buffers and the buffers of behavioural clocks take their supply
from `vlogic`, an ideal 0.7 V source that stands for the logic's supply, so that they switch between the
same levels as the logic's bridges. The analog blocks take `vdd` from the tile's rail through the IP's
supply straps.

| Supply part | Value | Place | Reason |
|---|---|---|---|
| rsupply | 0.2 Ohm | deck | resistance of the supply straps from the tile's grid down to the IP |
| cdecouple | 100 pF times cscale | top cell | the IP's own decoupling, which holds `vdd` through the reference-rate current of the divider and the TDC |

The decoupling belongs to the IP, so it sits in the top cell between its `vdd` and `vss`, and a deck that
holds the top cell carries no capacitor of its own on `vdd`. Decks that place the blocks without the top
cell (the lock-code run, the swaps and the runs with behavioural blocks) carry the same capacitor in its
place. Like every ideal capacitor of the IP it follows cscale, so it is 120 pF at slow and 80 pF at fast,
where the deck held 100 pF at every corner before it moved.

Note that the DCO follows its supply (about 10 GHz/V), so the straps' drop of under 1 mV moves it by
several fine codes. The lock-code run therefore uses the same supply, and only the TDC's mean current is
missing from it.

The power row counts the whole IP. The loop bench adds three parts over the ten transistor cycles.

| Part | Taken from |
|---|---|
| analog blocks (bias, DCO with its decoder, output buffer, divider, TDC) and the straps' loss | mean power of `vsupply` |
| the 22 port drivers and the 2 reference buffers | mean power of `vlogic`, which in the full deck feeds nothing else |
| control logic | the flow's vectorless estimate at the TT Liberty, from the logic power record |

The logic power record is described in the flow notes (Control logic through the OpenROAD flow, Power
record). The bench reads it before its first run and stops when it is missing or cannot be read, so the
row never takes a missing part as zero. The logic's figure is a TT Liberty figure, and the bench adds it
at slow and fast as well, where the row is not judged.

The reference is made in the co-simulation top and reaches the analog side through a 200 Ohm source
resistance and two kit inverters, like any clock of a bench. This lets the bench set the phase error that a
run starts from: from the first two samples after the release of `sync`, the next rising edge is moved so
that the error reads START_ERROR, and the sample between is skipped because it still shows the old phase.
While the register writes run and while `sync` is held, the reference runs at 2 GHz, which brings the
first sample's read from 34 to 13.6 ns. Each period is chosen 150 ps after its rising edge, once the logic has
taken that edge, so the edge that releases `sync` starts the first 4 ns period.

At N other than 12 the bench starts preset tracking twice (REPEAT). From reset the logic holds `sync`
high, and the divider's prescaler stops after the first prescaler edge has loaded the counters with the
reset value of P and S (N = 12). The N written afterwards reaches the counters only at a prescaler edge,
so the first period after the release still counts 12, and at N = 23 the first sample saturated with the
divider 1.77 ns early. The saturated samples then drove the fine code from 126 to 11 through the raised
gains. The second start re-aligns with the prescaler running, so the counters load N = 23, and it loads
the preset fine code again.

Every bridge into the logic has equal high and low thresholds (vdd/2), so the logic never sees an unknown
level (see the design failures below). The TDC word is loaded by 0.6 fF on each bit, the pin capacitance
of a flip-flop's data input.

## Preparation

Both closed-loop benches first find their codes on the transistor blocks at the corner.

| Step | What runs |
|---|---|
| range | the transistor DCO at each range's check code (band 60, fine 128); the start-up rule picks the range |
| coarse bands | every eighth band and band 63 at fine 128 |
| candidate bands | the band that the coarse table puts at N x fref and its two neighbours, at fine 0 and 255 |
| local gain | three codes 16 apart around the predicted code of the chosen band |
| lock code | one run of the DCO with the output buffer into 30 fF, the divider at N and the loop's supply, 12 ns with a 7 ns window; the fine code for N x fref follows from the local gain |
| TDC step | one nominal TDC run at a 90 ps lag |

At tt the preparation for N = 12 and 23 together took 2.7 CPU-minutes in one run (the full band table
and two loaded runs of the first version took about 6 for N = 12 alone).

## Settling run

The `settle` bench runs at tt, N = 12. The behavioural run closes the loop from the preset codes for 72
reference periods; the transistor run then starts from its final codes. The transistor run starts with
`uic` from the DCO's initial conditions and every other node at 0 V, because the operating point of the
whole loop does not solve. Its phase step is START_ERROR = 9 steps. With 7, the behavioural runs started at 7 steps but the
transistor run at 5, below the 6 steps that a settling run should show, because one correction with the
nominal TDC's mean step lands short on the transistor TDC. The run
ends when the lock flag rises (an ngspice `stop when` on the lock output), with a cap of 72 reference
periods. `hold_steps` is the largest abs(e) over the last 16 samples, and `locked` the lock flag at the
end. Since the flag needs 32 samples within 2 steps, the run is the shortest that shows both.

Solver settings: trapezoidal integration and reltol 2e-3. The settling bench keeps to steps of 4 ps
throughout, with 3 ps after a time-step failure. The loop bench's runs take steps up to 8 ps and repeat a
run that fails with steps up to 7 ps, then 4 ps and 3 ps. Its ten-cycle run tries 5 ps before 4 ps and
solves with KLU (see the CPU of the loop bench).

### CPU time

Short probes of the first 12 ns of the full transistor deck (with the port drivers and the supply) gave
the cost of each solver setting, in CPU-seconds a simulated ns.

| Setting | CPU-s per ns | DCO frequency against the first row |
|---|---|---|
| trap, steps up to 4 ps, default tolerances | 15.9 | reference |
| gear, steps up to 4 ps | 18.2 | -3.3e-4 |
| trap, reltol 2e-3 | 14.2 | +0.7e-5 |
| trap, steps up to 8 ps | 12.7 | -7e-5 |
| trap, steps up to 8 ps, reltol 2e-3 | 9.9 | -1.3e-4 |
| the same with reltol 3e-3 | 9.6 | -3.4e-4 |
| the same as row 5 with trtol 14, itl4 40 or chgtol 3e-14 | 9.5 to 10.6 | no gain past the spread of the probes |
| trap, steps up to 16 ps | stopped | 'timestep too small' at 0.21 ns |

Both full settling runs of this version stopped at 98.18 ns with steps up to 8 ps, after 17 to 20
CPU-minutes (see the design failures). The first was ended there, to start the second with the model
comparison in it. The second went on at 7 ps from the start and had not ended when the bench's time-out
of 75 minutes stopped it, so this version has no settling figures yet. Up to 98 ns the stopped run had
settled: it started at 5 steps, was within 2 steps from the tenth sample and read -1 at the end
(errors 5 5 5 5 4 4 3 3 3 2 1 1 1 1 1 1 0 -1 -1 -1). The time-out is back at 100
minutes.

| Run | Simulated | CPU (min) |
|---|---|---|
| CI, commit d9a0435, 72 periods at 4 ps, full band table | 288 ns | 44.6 and 65.0 (whole bench) |
| this version, preparation for N = 12 and 23, one run | | 2.7 |
| this version, behavioural run | 288 ns | 0.5 |
| this version, transistor run with steps up to 8 ps | stopped at 98 ns | 17 |
| this version, transistor run with steps up to 7 ps | not known, stopped by the time-out | over 51 |
| this version, whole bench | | over 71, stopped |
| 4 ps throughout, run beside fewer jobs (commit c6845ea) | 227 ns | 36.1 (whole bench) |
| 4 ps throughout, CI on commit f2d5885 | 227 ns | 41.0 (transistor run), 42.6 (whole bench) |

With steps of 4 ps throughout, the new deck with the hand-written TDC (463 FinFETs) locked in both runs:
it started 11 steps off, was within 2 steps from sample 20, and the lock flag rose at 227 ns (hold 1 step,
agree_pct 18.2). The whole bench took 36.1 CPU-minutes beside fewer jobs and 42.6 under CI's load, so it
meets its budget of 40 only when the machine is quiet. The text below records the 8 ps and 7 ps attempts
that came before. Note that the 7 ps run
used more than the 215 ns at 12 CPU-s a ns that a run ending at lock needs, so it may have gone on to
the 72-period cap without the lock flag; this was not seen. With steps up to 8 ps holding, the
transistor run would cost about 215 ns at 10 to 12 CPU-s a ns, 36 to 43 minutes. Further levers, not
tried: the hand-written TDC with fewer devices, reading the logic's monitor outputs from the event
nodes instead of through dac_bridge (each output edge forces analog breakpoints), and a fix for the
step back that stops the 8 ps run.

## Loop bench

The `loop` bench runs at every corner. It prepares N = 12 and 23 together, then runs the settling run on
behavioural blocks at N = 12 (as the `quick` bench does) and ten reference cycles at N = 23 with every
analog block on transistors, started from the loaded lock code with a phase step of
CYCLE_START_ERROR = 10 codes. The loop bench reads the lock code from 10 to 20 ns of a 20 ns loaded run,
after the DCO has settled (see the search for the in-loop offset below). The settle bench keeps the 12 ns
run with its 5 to 12 ns window.

Before the ten cycles, the bench sweeps the word of the nominal TDC against lag, half a tap apart, from
three taps below the lock lag to five taps past the start. The lock lag is placed from the word that the
TDC step run reads at 90 ps. The sweep gives the model's taps, the lock lag and the lag a code near lock,
by which the bench sizes its moves.

The bench moves the reference edge to set the phase step. Only a sample from four codes above the error of
zero lag (DEAD_ZONE_CODES) up to 19 sizes the step, where the error of zero lag is read off a straight
line through the TDC step run's word. A saturated sample moves the edge by 10 steps past the end of the
chain, and a sample in the dead zone with the reference leading is taken as the error of zero lag, so that
the edge is moved out of it. Each move is read again, and the bench examines up to three samples
(CYCLE_CORRECTIONS). The ten cycles start at the first reference edge after the last move, found from the
reference edge times with a tolerance of 5 ps, and the run fails if the error of that edge lies outside
the swept window. The run ends at the reference edge after the tenth cycle, the moved edge's eleventh,
when the co-simulation top raises `done`, with a cap of 91 ns. That edge closes the period of the last
fine code that the bench reads, and the run fails if it is missing. The TDC's shift is fitted on the
samples up to the tenth cycle.

| Figure | Meaning |
|---|---|
| bh_hold_steps, bh_locked | the behavioural settling run, as in the settle bench |
| cyc_count_err | the largest distance from N of the DCO edge count in a period of the transistor divider's output |
| cyc_sign | 1 when every fine-code correction has the sign of the error before it (a late divider raises the code) |
| cyc_spur_dbc | the 250 MHz component of the tile clock's phase modulation, from its edge times, as 20 log10(beta/2) |
| cyc_power_mw | the whole IP's power over the ten cycles, the sum of the three parts below |
| cyc_analog_power_mw | mean power from `vsupply` over the ten cycles |
| cyc_drivers_power_mw | mean power from `vlogic` over the ten cycles, the port drivers and reference buffers |
| cyc_logic_power_mw | the control logic's power from the logic power record |
| cyc_start_steps | the error of the first compared edge |
| cyc_step_ps | the first compared phase less the lock lag, in ps |
| cyc_dco_offset_codes | the DCO's offset from the lock-code line in the loop, before the start |
| cyc_tdc_shift_ps | the shift that puts the swept TDC on the run's own words |
| cyc_agree_pct | largest difference between the model's and the transistors' phase over the ten cycles, in percent of cyc_step_ps |
| cyc_run_cpu_min | CPU of the ten-cycle run alone |

The correction is the fine code that the logic applies after a sample, less the preset code. A sample
with no error, or after which the code sits at the preset code, is not judged, because within about
three steps of the lock point the proportional term is below one code and the dither decides the code.

### Results

A run of `signoff sim signoff/sustileclock.toml loop --corner tt` on commit a38c055, which moved the
decoupling into the top cell and measures the power of the whole IP, on the schematic, beside other work
on an 8-core machine. It took 16.5 CPU-minutes, 10.5 of them in the ten-cycle run. No run at slow or fast
was made on this commit.

| Figure | tt |
|---|---|
| bh_hold_steps (steps) | 1 |
| bh_locked | 1 |
| cyc_start_steps | 10 |
| cyc_step_ps (ps) | 65.6 |
| cyc_count_err | 0 |
| cyc_sign | 1 |
| cyc_spur_dbc (dBc) | -49.9 |
| cyc_power_mw (mW) | 4.102 |
| cyc_analog_power_mw (mW) | 2.082 |
| cyc_drivers_power_mw (mW) | 0.0005 |
| cyc_logic_power_mw (mW) | 2.02 |
| cyc_tdc_shift_ps (ps) | 16.0 |
| cyc_dco_offset_codes | 0.32 |
| cyc_agree_pct (%) | 9.5 |

The drivers' part was printed to four decimals in this run. Read again from the run's saved `vlogic`
current with the bench's own averaging, it is 0.52 uW, and the analog part 2.0815 mW. The bench now prints
the drivers' part to six decimals.

The analog part is within about 1 uW of the 2.081 mW that the power row read at tt in the CI run on
commit 85bc8ca, whose deck held the same 100 pF outside the top cell. The rows lock_settle,
lock_settle_flag, lock_count, lock_sign and ref_spur are met at tt as before. agreement_cycles read 9.5%
at tt against the 6.7% of run loop-ttfast on the cells of commit 9da870d, which are those of this commit.
At tt the two decks differ only in the capacitor's place in the netlist, its value written as an
expression of cscale, and one more saved vector. The parent commit was not run again here, so this run
cannot tell a numerical difference in the ten-cycle transient from a difference between the two runs. The
ten errors read 10 9 9 8 7 7 6 5 5 5 against the model's 9 10 9 9 8 7 7 6 6 5.

Runs of `signoff sim signoff/sustileclock.toml loop --corner C` on the work tree after commit 380b673, with
the TDC of the four extra pad stages (cells/tdc.sp as changed at 05:39, still reading mostly odd codes),
one corner a run, three runs beside each other and the other work on the machine.

| Figure | tt | slow | fast |
|---|---|---|---|
| bh_hold_steps (steps) | 1 | 1 | 2 |
| bh_locked | 1 | 1 | 1 |
| cyc_start_steps | 9 | 9 | 11 |
| cyc_step_ps (ps) | 69.0 | 93.1 | 58.5 |
| cyc_count_err | 0 | 0 | 0 |
| cyc_sign | 1 | 1 | 1 |
| cyc_spur_dbc (dBc) | -47.6 | -43.1 | -66.6 |
| cyc_power_mw (mW) | 2.08 | 1.87 | 2.85 |
| cyc_tdc_shift_ps (ps) | 16.0 | 12.9 | 0.5 |
| cyc_dco_offset_codes | 0.81 | 3.96 | -1.12 |
| cyc_agree_pct (%) | 3.4 | 24.8 | 11.4 |
| CPU of the ten-cycle run (min) | 21.0 | 18.8 | 28.4 |
| CPU of the TDC sweep and the comparison (min) | 9.0 | 8.4 | 10.8 |
| cpu_min, whole bench | 34.8 | 32.5 | 47.1 |

At fast every loaded run and the ten-cycle run stopped on 'timestep too small' at 8 and 7 ps and ran at
4 ps, which is why its bench took 47 CPU-minutes, within the budget of 60 but with little margin.

At tt the phase ran 217.1 222.4 215.3 211.1 202.8 197.7 193.0 188.3 185.2 181.9 179.5 ps against the
model's 217.1 220.7 215.4 208.7 203.5 198.4 194.7 189.6 185.9 182.3 178.6 ps, and the errors read
9 11 9 9 8 7 7 5 5 5 against the model's 9 10 9 9 7 7 7 5 5 5. At tt the first sample read -9 and sized the
one move. At slow it read -18, in the dead zone, so the bench moved the edge as from zero lag, and the next
sample read 9, within two codes of the aim. At fast it read -22 with the divider leading, and a second move
was sized from a reading of 15.

Slow misses the row. The DCO ran 3.9 to 4.6 codes fast in the periods after the release and the move and
settled to about 0.4 code over the next five periods, so the offset taken before the start made the model
run 23 ps ahead by the tenth cycle. The model was replayed on each run's data (model run only, no new
simulation) with the offset taken elsewhere. The replay gives back the bench's figures within 0.1%.

| DCO offset taken from | tt | slow | fast |
|---|---|---|---|
| the periods before the start (the bench) | 3.4% | 24.8% | 11.4% |
| two periods after the ten cycles | 6.1% | 10.2% | 28.8% |
| the ten compared periods themselves | 3.2% | 5.1% | 6.2% |

The periods after the ten cycles fit slow but not fast, where the offset fell from -0.8 to -2.2 codes in the
last three periods as the code moved between 135 and 136. The compared periods fit every corner, but then
the model takes its drift from the very cycles that it is compared on, so the bench does not use them. The
row needs a DCO whose frequency does not remember its history (see the search for the in-loop offset), or a
model of that memory.

The comparison before this one, of whole TDC errors from the model's own start, read 40.0% at tt in a run
of the same session on the earlier TDC (errors 5 5 5 5 3 3 3 1 1 1 against the model's 5 5 5 5 4 4 3 3 3 3,
15.6 CPU-minutes for the ten-cycle run, 19.8 for the bench).

Runs of the loop bench in CI on commit f2d5885 (schematic, the resized DCO and the hand-written TDC),
one corner a run. The preparation and the behavioural run took about 2 CPU-minutes of each. The earlier
runs on commit cfb2463, with the previous cells, are in the table after it.

| Figure | tt | slow | fast |
|---|---|---|---|
| bh_hold_steps (steps) | 1 | 1 | 2 |
| bh_locked | 1 | 1 | 1 |
| cyc_start_steps | 5 | 5 | 20 |
| cyc_count_err | 0 | 0 | 0 |
| cyc_sign | 1 | 1 | 1 |
| cyc_spur_dbc (dBc) | -47.4 | -41.9 | -48.6 |
| cyc_power_mw (mW) | 2.08 | 1.87 | 2.85 |
| cyc_agree_pct (%) | 40.0 | 40.0 | 115.0 |
| CPU of the ten-cycle run (min) | 13.4 | 12.0 | 18.1 |
| cpu_min, whole bench | 15.0 | 13.5 | 20.2 |

In those runs the transistor errors over the ten cycles were 5 5 5 5 3 3 3 1 1 1 at tt and
5 7 5 5 3 3 3 3 3 3 at slow, against the model's 5 5 5 5 4 4 3 3 3 3 and 5 5 5 5 4 4 4 4 3 3. At fast the
run's step landed on saturation: the transistor errors read 20 20 -5 -7 -7 -7 -6 -5 -5 -3 and the model's
20 20 18 15 11 8 5 2 -1 -3. One TDC step is 20% of a 5-step start, so the 20% row is hard to meet with
this step. The faster transistor settling came from the DCO's offset in the loop (see the search for the
in-loop offset).

Earlier runs on commit cfb2463:

| Figure | tt | slow | fast |
|---|---|---|---|
| bh_hold_steps (steps) | 1 | 1 | 2 |
| bh_locked | 1 | 1 | 1 |
| cyc_start_steps | 7 | 5 | not run |
| cyc_count_err | 0 | 0 | not run |
| cyc_sign | 1 | 1 | not run |
| cyc_spur_dbc (dBc) | -51.0 | -50.4 | not run |
| cyc_power_mw (mW) | 2.65 | 1.98 | not run |
| cyc_agree_pct (%) | 71.4 | 40.0 | not run |
| CPU of the ten-cycle run (min) | 19.9 | 15.5 | not run |
| cpu_min, whole bench | 23.1 | 18.5 | not finished |

The first run at fast stopped in the preparation: at the chosen range even band 0 at fine 128 runs
above 3.0 GHz, and the first version of the coarse band search gave up there. It now takes the end
bands and lets their fine range decide. In the second run at fast (commit 7ea8809, range 2, band 0
at fine 72 for N = 12, band 53 at fine 141 for N = 23, TDC step 5.55 ps) the behavioural run locked
from 8 steps with a hold of 2 steps, and the ten-cycle run stopped on 'timestep too small' at 8 ps and
at 7 ps, the second time at 6.1 ns during the 2 GHz setup reference. Its run at 4 ps was stopped
unfinished, so the fast column of the transistor figures is empty.

At tt the transistor errors ran 7 6 5 4 3 1 1 1 0 -1 and the model's 7 7 7 6 6 5 5 5 4 4. The
transistor loop corrects about three times faster than the model expects from the local gain that the
preparation measures over codes 16 apart, so the model misses the agreement row by far at N = 23. The
codes after the step (125 to 130) cross the fine DAC's carry at 128, and the model's DAC is nominal and
linear; whether the carry's step explains the gap was not checked. The first tracking run at tt, before the ten cycles were read to 67 ns, showed the
same figures over nine cycles.

### CPU of the loop bench

The loop bench took 60.5 CPU-minutes over its three corners in the CI run on commit ea2853c (clean clone,
8 cores), and the runs below take it to 47.3 (78%). Each row is the bench's own `cpu_min` and the split it
prints; the time points are the rows that ngspice wrote.

| Part | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| ten-cycle run (CPU-min) | 12.08 | 7.71 | 9.95 | 8.30 | 17.19 | 10.53 |
| simulated (ns) | 78.5 | 66.5 | 78.4 | 78.4 | 86.5 | 78.5 |
| time points | 20447 | 12944 | 19460 | 14020 | 32142 | 20892 |
| largest step (ps) | 8 | 8 | 8 | 8 | 4 | 5, after stops at 8 and 7 |
| TDC sweep (CPU-min) | 4.09 | 3.87 | 3.64 | 4.02 | 5.00 | 4.72 |
| preparation and behavioural run (CPU-min) | 2.55 | 2.38 | 2.43 | 2.23 | 3.54 | 3.54 |
| whole bench, cpu_min | 18.72 | 13.96 | 16.02 | 14.55 | 25.73 | 18.79 |

"Before" is the CI run, "after" the runs `signoff sim signoff/sustileclock.toml loop --corner C --out
build/loop-C` on commit aeeebe5, one corner at a time beside other work on the same 8-core machine. The
TDC sweep's deck did not change, so its 3.87, 4.02 and 4.72 CPU-minutes against 4.09, 3.64 and 5.00 show
the spread of a CPU figure between two runs (up to 10%).

Where the CPU went, at tt in the CI run:

| Part | Share of the bench | Note |
|---|---|---|
| ten-cycle run, up to the first compared edge | 18% | reset, register writes and preset tracking on the 2 GHz reference to 10.6 ns, then two samples and the move: the first compared edge at 22.5 ns |
| ten-cycle run, the ten cycles | 33% | 22.5 to 62.5 ns |
| ten-cycle run, after the tenth cycle | 13% | `done` rose 15 edges after the last move, at 78.5 ns |
| TDC sweep | 22% | 39 lags (37 and the two dropped) of 1.5 ns each at steps up to 4 ps, 4.2 CPU-s a simulated ns |
| preparation and behavioural run | 14% | the two 20 ns lock-code runs are about half of it |

The first three rows split the run's CPU by its time points. The changes, all to the ten-cycle run:

| Change | Saved | Effect on the figures |
|---|---|---|
| `done` rises at the reference edge after the tenth cycle (HOLD_CYCLES = 11, counted from the moved edge), 12 ns earlier | 15% of the run at tt | none on the saved data: the CI run's data, cut at that edge and replayed through the bench's measurements, gave every figure of slow and fast unchanged, and at tt the TDC's shift 17.0 in place of 16.0 ps and cyc_agree_pct 9.6 in place of 9.5, since the fit had taken two samples past the tenth cycle |
| the behavioural DCO in the logic is idle (DCO_IDLE) | 20% of the run at tt | its clock toggled a dac_bridge every 87 ps, and each toggle was a breakpoint after which ngspice restarted from a step of about 0.3 ps; over the first 20 ns at tt the run took 3984 time points in place of 5137 and 160 in place of 200 CPU-seconds, with the DCO's frequency 4e-5 apart and the analog power 0.07% apart |
| KLU in place of the default solver | 7% of the run at tt | 147 in place of 160 CPU-seconds over the same 20 ns, the DCO's frequency 1e-6 apart |
| 5 ps tried before 4 ps | at fast 20892 time points for 78.5 ns, against 32142 for 86.5 ns at 4 ps | at fast the deck stopped on the time step at 0.3, 2.5 and 5.9 ns with steps up to 8, 7 and 6 ps, and ran past 12 ns at 5 ps |

Cuts that were tried and left out:

| Cut | Why it is out |
|---|---|
| the TDC sweep ending three taps past the start in place of five (4 lags fewer) | the replayed figures did not change, but the sweep's top edge sets the mean code width (STEP_PS) that sizes the bench's moves: 6.88 in place of 6.76 ps a code at tt (run build/loop-tt-window3 on commit d61cd31), which moved the start |
| steps up to 8 ps in the TDC sweep | 4.4 CPU-s a simulated ns over its first 11 ns at tt against 4.2 at 4 ps: its charge tolerance (chgtol 1e-16), not the bound, sets its steps |
| `set xtrtol=7`, the default time-step tolerance, which XSPICE lowers to 1 | 22% fewer CPU-seconds over the first 20 ns at tt, but the DCO ran 1e-3 (2.6 codes) slower |
| a shorter period a lag in the TDC sweep | not run through the bench yet. The CI run's tt sweep deck with 1.1 ns a lag in place of 1.5 (the high phase kept, so each word is captured at the same time after its edge) took 188 in place of 246 CPU-seconds, and 36 of its 37 words read the same, the one at 236.8 ps, four taps past the start, one code higher. The sweep's taps and outputs settle 0.93 ns after the reference edge at tt and 1.24 ns at slow, so slow needs a longer period, and each corner needs a bench run |

The figures of the runs after the change, against the CI run:

| Figure | tt CI | tt after | slow CI | slow after | fast CI | fast after |
|---|---|---|---|---|---|---|
| bh_hold_steps, bh_locked | 1, 1 | 1, 1 | 2, 1 | 2, 1 | 1, 1 | 1, 1 |
| cyc_count_err | 0 | 0 | 0 | 0 | 0 | 0 |
| cyc_sign | 1 | 1 | 1 | 1 | 1 | 1 |
| cyc_spur_dbc (dBc) | -49.85 | -56.79 | -42.41 | -54.83 | -61.67 | -61.37 |
| cyc_power_mw (mW) | 4.631 | 4.631 | 4.42 | 4.421 | 5.404 | 5.405 |
| cyc_analog_power_mw (mW) | 2.082 | 2.082 | 1.871 | 1.872 | 2.854 | 2.856 |
| cyc_start_steps | 10 | 9 | 11 | 8 | 12 | 10 |
| cyc_step_ps (ps) | 65.63 | 61.97 | 102.09 | 77.26 | 62.91 | 53.08 |
| cyc_dco_offset_codes | 0.32 | 0.66 | 4.08 | 1.55 | -1.22 | -2.73 |
| cyc_tdc_shift_ps (ps) | 16.0 | 15.0 | 11.37 | 12.12 | 0.75 | 7.37 |
| cyc_agree_pct (%) | 9.5 | 5.7 | 22.9 | 12.5 | 11.5 | 3.6 |

At tt the first sample after the release read -8 in place of -9, so the bench's move, sized from it, set
a start of 9 codes in place of 10. The idle DCO and the solver move the phase by under a picosecond
there, and that sample sat at a code edge. From a different start the ten cycles follow a different
trajectory, so the spur, the start, the step and the agreement move with it: the spur read -46.4 dBc
and the agreement 4.4% in the run with the shorter sweep (same start of 9 codes), against -56.8 and 5.7
here. Over ten settling cycles the spur is the 250 MHz part of a phase that steps once a cycle, so it
follows the code pattern of those cycles; it stays 12 to 31 dB inside the row's -30 dBc.

At slow the first sample read -17 as in the CI run and sized the same move, but the second sample after it
read 13 in place of 12, three codes off the aim, so the bench moved the edge again and the ten cycles
started 6 edges after the release in place of 3. That run simulated 78.4 ns, as much as the CI run with
its later `done`, so slow saved only the cost of a time point (16%), and its agreement of 12.5% comes
from a start of 8 codes, not from a better model: the row's open item is unchanged. Which samples land
next to a code edge, and so how many moves a run makes, turns on sub-picosecond differences of the
phase, so a change of the deck's numerics can add or remove a move of 8 ns at any corner.

At fast the first sample read -18 in place of -22. That is in the dead zone, so the bench moved the edge
as from zero lag, and after the next samples read 12 and 14 it moved it again, to a start of 10 codes 6
edges after the release (5 in the CI run). Before the start the DCO ran 2.7 codes below the lock-code
line (1.2 in the CI run), and the fine code that the loop applied for an error of 10 held the phase: all
ten errors read 10, the phase stayed within 1.2 ps of 160 ps, and the model, given the same offset, did
the same. The offset follows the DCO's history (see the search for the in-loop offset), and the run's
moves were not those of the CI run. The whole run went at steps up to 5 ps.

### Why fast costs more than tt

In the CI run the bench took 25.7 CPU-minutes at fast against 18.7 at tt.

| Cause | At fast | At tt |
|---|---|---|
| the full deck stops on the time step at 8 ps (0.3 ns in) and at 7 ps (1.5 to 2.5 ns in), so the ten-cycle run ran at 4 ps | 11.9 CPU-s a simulated ns | 9.2 at 8 ps |
| the first sample after the release read -22 and the move sized from it landed at 15, so the bench moved the edge twice and the cycles started 5 edges after the release | 86.5 ns simulated | 78.5 ns |
| the lock-code runs stop at 8 and 7 ps too and run at 4 ps | 5027 time points at N = 23 | 2537 |
| the TDC's faster edges at FF and -40 C take more time points in the sweep | 19745 time points | 16968 |

At slow the edges are slower, so the ten-cycle run took 7.6 CPU-s a simulated ns. After the cut fast still
costs the most (18.8 against 14.0 CPU-minutes at tt): its ten-cycle run goes at 5 ps after two stopped
tries, its lock-code runs at 4 ps, and its sweep takes the most time points.

## Agreement with the model

The model's run is built from `model/plant.py` and the port of the control logic (`model/ctrl_port.py`),
stepped once a reference cycle as `model/pll.py` steps them. Its plant takes the lock band's line with the
local gain and the nominal fine DAC. It starts from the same preset codes and k as the transistor run.

Both runs start from the transistor run's own state at the first compared edge.

| What | How it is matched |
|---|---|
| logic state | the model's port reads the transistor run's errors of every reference edge from the release of `sync` to the start, in place of its own TDC |
| phase | the model's divider edge at the start is put at the transistor run's phase, the divider edge less the reference edge at the TDC's inputs (`clkdiv` and `ref` crossing vdd/2) |
| TDC | the taps are the code edges of the sweep, moved by one shift that best matches the transistor run's words at its own phases (cyc_tdc_shift_ps) |
| DCO | the lock-code line is moved by the DCO's offset in the loop, measured from its own edges and the fine code in force over the reference periods between the release and the start (cyc_dco_offset_codes) |

From the start both run free. The phase of each of the ten following cycles is taken from edge times in
both, and `cyc_agree_pct` is the largest difference in percent of the applied step, the start's phase less
the lock lag. Note that both calibrations use samples of the same run, but neither uses the phase of a
compared cycle: the DCO's offset comes from the periods before the start, and the TDC's shift moves the
whole swept transfer by one value. Note that the DCO's offset in the loop is not steady. After the large
code steps of the bench's moves it ran 4 codes fast at slow and settled to 0.4 code over about 20 ns, and
at fast it fell from -0.8 to -2.2 codes in the last periods of the run. The model's plant has no such
memory, so no single offset fits every corner (see the results).

The comparison of integer errors that came before could not resolve 20%. One two-code bin was 17% of a
12-step start, a pre-step word placed the phase only to about 7 ps, and the model started from its own
seeded release.

## Search for the in-loop offset

The ten-cycle run sat about 0.9 code off the lock code that the preparation found. The search took the loop
apart one piece at a time at tt, N = 23, band 59, with every deck run for 20 to 40 ns and the frequency
taken from the ring's edges after 10 ns.

| Step | Deck | Frequency at fine 148 (GHz) | CPU (min) |
|---|---|---|---|
| 1 | lock-code deck (DCO, output buffer into 30 fF, divider at N, ideal code sources), 5 to 12 ns | 5.7437 | in the preparation |
| 2 | the same deck run for 40 ns, 10 to 40 ns | 5.7446 | 2.0 |
| 3 | with the top's wire loads, ideal code sources | 5.7448 | 1.7 |
| 4 | with the port drivers (INVx1 from `vlogic`, cwire on each port), no top wire loads | 5.7427 | 1.8 |
| 5 | drivers and top wire loads, no TDC | 5.7427 | 2.2 |
| 6 | the whole analog top with the TDC and the reference at 250 MHz, fixed codes, 10 to 38 ns | 5.7425 | 5.6 |

Step 2 is the settling of item one: the 5 to 12 ns window reads 0.4 code low, and a window from 10 to 20 ns
reads within 0.05 code of 10 to 40 ns. The port drivers slow the DCO by 1.9 MHz (0.85 code), and the top's
wire loads and the TDC do not move it.

The remaining offset has the other sign. In the loop the DCO ran 4.2 MHz above N x fref at a fixed fine 152
(42.6 to 54.5 ns of the baseline run), against 1.3 MHz for step 5's deck at fine 152. Further runs at fine
152 with drivers and top wire loads found the cause.

| Run | Frequency (GHz) | CPU (min) |
|---|---|---|
| fine 152 from the start | 5.7513 | 1.8 |
| fine 153 from the start | 5.7533 | 1.7 |
| fine0 toggled each 4 ns between 152 and 153 | 5.7522 (mean of the two within 0.1 MHz) | 3.4 |
| the loop's own history: reset codes (range 0, band 32, fine 128) to 5.64 ns, the preset, the tracking codes 144, 166 and 151, `sync` held to 14.62 ns, fine 152 from 18.6 ns | 5.7485 | 2.5 |

The same code after a different history runs 2.8 MHz (1.3 codes) apart, and a dithered LSB adds nothing.
A comparison of every node voltage of the two runs at fine 152, averaged from 24 to 32 ns, showed the
bottom plates of the band capacitors in ring stage 2 whose switches are off (b21, b23 and b24) at 0.55,
0.34 and 0.28 V after the static start and at 0.61, 0.57 and 0.58 V after the loop's history. These nodes
have no DC path while their switch is off, so their level, and with it the band's loading, follows the
start-up history and drifts over tens of nanoseconds. The fix belongs in the DCO (a defined level for an
off band capacitor's bottom plate). Until then the bench measures the offset in the run itself, before
the compared cycles, and carries it into the model.

## Closing the loop a block at a time

`signoff sim signoff/sustileclock.toml swaps --corner tt` runs the loop on behavioural blocks and then with
each block alone on transistors, from the codes of the `settle` bench's first steps.

| Run | Start (steps) | Settled at sample | Lock flag | Hold (steps) | CPU (min) |
|---|---|---|---|---|---|
| all behavioural | 12 | 21 | 1 | 1 | 1.0 |
| DCO on transistors | 10 | 21 | 1 | 1 | 12.7 |
| divider on transistors | 10 | 18 | 1 | 1 | 8.6 |
| TDC on transistors | 11 | 20 | 1 | 1 | 17.4 |

These runs are from commit 9aa0413 (the segmented fine DAC), 46 CPU-minutes in all, before the port
drivers and the supply straps. The divider run stopped once on the time step at 4 ps and was repeated at
3 ps. In the DCO run the logic ran ahead of the analog time 22 times, by less than the 20 ps allowed.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| In the first co-simulation the error wandered between -3 and -7 steps for 100 cycles and lock never set | the fine code was the rounded filter output, so the proportional path had to build up 0.5 / (Kp x k) steps before the code moved | the logic dithers the fine code by first-order error feedback (control-logic notes) |
| Some reference edges clocked the logic twice | adc_bridge with 0.3 and 0.4 V thresholds passes through the unknown state, and Icarus takes 0 to x and x to 1 as two rising edges | one threshold, vdd/2, on every bridge into the logic |
| The behavioural loop's first sample read -53 steps and the run never locked | the behavioural divider released one DCO period early, so its release window sat off the lock point, and the second phase correction read the sample that still showed the old phase | centre the behavioural divider's window on the lock point; skip the sample after a correction |
| The settling run with the unused behavioural oscillator idle (26.3 CPU-minutes against 32.5, run settle-idle at tt on branch settle-idle) read agreement_tt 33.3% against 20% | the transistor run then settled at 0 steps while the model settled at -2 to -3; the oscillator's edges are breakpoints of the analog run, so idling it changes the deck's numerics, and the earlier run's drift to -1 or -2 steps matched the model | not traced; the settling run keeps the oscillator running, and the item stands with settle-cpu in the pending list |
| The first transistor run settled to -5 steps and stayed beyond 2 steps for 40 cycles, so lock never set | the preset fine code came from 1.5-period windows of the DCO bench and was 1.5 codes off, which the integrator (Ki = Kp / 64) removes only over about a hundred cycles | find the lock code with the DCO's real loads and long windows |
| The `quick` bench stopped on an unknown subcircuit `prescaler45` | the lock-code search was changed to load the DCO with the divider, but the bench's cell list still lacked the divider cells | list prescaler45, swallow and pcounter among the quick bench's cells |
| The operating point of the whole loop failed | it does not solve with the ring, the dynamic divider and the TDC together | start with `uic` and the DCO's initial conditions |
| ngspice gave up with 'timestep too small' at steps above 4 ps, and at 16 ps after the supply straps came in | the kit's models in the first nanosecond from `uic` | steps up to 8 ps with the supply's node started at vdd, and the run repeated at smaller steps after such a stop |
| The transistor settling run stopped at 98.18 ns on 'timestep too small' with steps up to 8 ps, in two runs of the same deck at the same time point | ngspice stepped back after the logic had advanced ('XSPICE time is behind vtime', logic at 98.144 ns), and the next step could not be placed; the same deck fails at the same point every time | the retry goes to 7 ps first, which changes the time points, before 4 ps |
| From reset, preset tracking at N = 23 started with a saturated sample and the fine code fell from 126 to 11 | the divider's counters keep the reset P and S (N = 12) until a prescaler edge under a held `sync`, and the prescaler had stopped before N was written | start preset tracking twice (REPEAT); see the co-simulation section |
| A behavioural run with the transistor TDC took over 16 CPU-minutes | the TDC is evaluated at every time point | the behavioural run of the settle bench uses the behavioural TDC; the swaps bench runs the transistor TDC alone |
| A behavioural run drifted to -18 steps and never locked | iverilog took `loop_fit.svh` from its working folder, which held a tuning fit of another corner, before the run folder given by -I | compile in the run folder |
| With the 2 GHz setup reference the judged run started at the second sample of the old phase (-21 steps) | the read of the capture just before the release falls after it, so the samples were counted one early | count captures, not reads, after the release |
| The ten-cycle agreement read 40% at tt and slow and 115% at fast | the model started from its own seeded release, the bench sized its step from a dead-zone reading at fast and moved the edge again inside the window, and whole TDC errors were compared | start the model from the run's own words and edge-time phase, size the step only from trusted samples, start after the last move and compare phase in ps |
| The lock code of the loop bench read 0.4 code high | the 5 to 12 ns window of the loaded run falls while the DCO still settles | read it from 10 to 20 ns of a 20 ns run |
| In the loop the DCO ran up to 1.3 codes off the lock-code line at the same code | the bottom plates of off band capacitors have no DC path, so their level follows the start-up history | measure the offset in the run before the compared cycles and carry it into the model; a DC path belongs in the DCO |
| The first model run from the transistor's words fed each word one reference edge late | the logic toggles the strobe on the reference's falling edge, when it captures the word, so a read belongs to the period it falls in | assign each read to the period of its strobe toggle |
| The first run of the new ten-cycle comparison at tt found only 5 cycles after the last move | the reference edges jitter by up to 2.3 ps about 4 ns, past the tolerance of 2 ps | a tolerance of 5 ps, since the smallest move is three codes (about 20 ps) |
| The model from the run's own start read 24.8% at slow, over the limit of 20% | the DCO's offset in the loop, taken from the periods before the start, follows the code steps of the bench's moves, after which the DCO ran 4 codes fast for about 20 ns | open: no single offset fits every corner (see the results) |
| The loop bench's ten-cycle run spent a fifth of its CPU on time points that nothing needed | the behavioural DCO ran on in the logic beside the transistor DCO, and its clock toggled a dac_bridge every 87 ps; each toggle was a breakpoint after which ngspice restarted from a step of about 0.3 ps | the run sets DCO_IDLE, which leaves that clock low (see the CPU of the loop bench) |
| The settling run took 44.6 and 65.0 CPU-minutes in two CI runs, too long for the CI time | a fixed run of 72 periods at 4 ps steps, a full band table and two loaded lock-code runs | the changes of this section: solver settings, a 2 GHz setup reference, a run that ends at lock, a smaller step and a shorter preparation |

The Icarus shim of d_cosim prints 'time reversal' when ngspice steps back after the logic has advanced. The
logic then runs a few picoseconds ahead of the analog time, which none of its registers can see. The bench
counts these messages and voids a run if one exceeds 20 ps.
