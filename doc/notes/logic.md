# Logic bench and the model's plant

The logic bench runs `sustileclock_ctrl` in Icarus under cocotb and closes its loop around the model's
DCO, divider and TDC. The same plant serves the loop model, where the bit-true port of the logic takes
the place of the RTL. In the bench the port runs beside the RTL on every edge, so any cycle in which the
two disagree is counted as a failure.

## Plant

`model/plant.py` advances the DCO, the divider and the TDC by one reference period a step. The logic's
codes at a rising edge drive the plant until the next one, and the word that the TDC holds at the falling
edge is what the logic captures, so the loop has one reference cycle of delay.

The DCO runs at

f = (f0(r, b) + (f255(r, b) - f0(r, b)) x g x L(c) / L(255)) x (1 + aT (T - T0)) x (1 + aV (V - V0)) x s

where f0 and f255 are the tuning table's frequencies of range r and band b at fine codes 0 and 255, L(c) is
the fine DAC's output at code c built from its 19 finger weights (binary fingers of 1, 2, 4 and 8 LSB and
15 units of 16 LSB), g is a gain factor and s a drift factor (both 1 unless a case moves them). The DNL of
the fine code comes from the finger weights, as in the DCO bench.

The divider counts N = 4P + S DCO cycles between edges, taking P and S at each edge. While `div_sync` is
high it is held and the phase detector is cleared. When `div_sync` falls at a rising edge, the first
divider edge comes N - 0.5 + u DCO cycles after that edge plus the re-alignment delay, where u is drawn
uniformly from 0 to 1 from the plant's seed. This is the divider's release window of one DCO period.

The TDC is a tri-state phase detector on the reference and divider edges. The leading edge starts the
chain, and the word is sampled when the lagging edge arrives or when the leading edge leaves the last tap,
whichever comes first, so the stage delays set the span and saturation. A word is ready one settling time
after its sample, and the logic takes the latest word ready at the falling edge. The stage delays scale
with temperature.

Without a measured transfer, bit i is set when the lag exceeds the sum of the first i + 1 stage delays less
the sampling offset, and the sign is 1 when the reference led. With one (the model bench fits it at every
corner), the word follows what the TDC's sweep of word against lag found:

| Field | Meaning |
|---|---|
| `tdc_flip_s` | signed lag (div edge minus ref edge) past which the sign reads 1 |
| `tdc_zero_ones_div`, `tdc_zero_ones_ref` | the word never reads fewer ones on that side, which makes the dead zone around zero lag |
| `tdc_bin_s`, `tdc_codes_per_bin` | bin width near lock and its code step (2 for two-tap bins) |
| `tdc_edge_s`, `tdc_edge_ones` | one measured code edge near lock, and the ones just above it |

The word is then `tdc_edge_ones` plus `tdc_codes_per_bin` for every whole bin of lag past `tdc_edge_s`,
held at the zero-lag word of its side and at 40 past the end of the chain. `Parameters.tdc_step_s()` is
the lag per code near lock, which sets G.

| Parameter | Nominal set (`Parameters.nominal()`) | Basis |
|---|---|---|
| Bank | f0 = f_top / (1 + 0.032 (63 - b)), f_top 6.4 GHz for range 1, ranges 14% apart | top band step 3.1%, near the DCO bench at tt |
| Fine span | f255 = 1.089 f0, about 2 MHz a code at 5.75 GHz | KDCO of the DCO bench at tt |
| Finger weights | nominal weights with a 1% random error, seed 7 | worst DNL 0.29 LSB, near the 0.27 of the DCO bench |
| Stage delays | 6.45 ps with an 8% random spread, seed 7 (mean 6.36 ps, span 245 ps) | TDC bench at tt, between -40 and 125 C |
| Sampling offset, settling | 9 ps, 100 ps | TDC notes (one or two ones at zero lag, 69 to 123 ps to stable) |
| Re-alignment delay | 57 ps | divider bench at tt (first edge 54 to 60 ps) |
| Temperature | +7% from -40 to 125 C, frequency rising with temperature | estimate, not yet measured on the DCO |
| Supply | +1.7% per 10 mV | estimate from the header's 10 GHz/V, not yet measured on the DCO with its regulated rail |
| Stage delay over temperature | +18% from -40 to 125 C | TDC bench at tt |

The nominal set stands in for a fit until the model takes its parameters from the block benches at the
corner. A fit fills the same fields.

## Loop model

`model/pll.py` closes the port of the logic around the plant. `simulate(parameters, port, cycles, events)`
returns a Record with one entry a reference period: time, e, saturation, codes, lock, sync, N, the TDC
word, the phase error in seconds (positive when the reference leads) and the DCO frequency. Events are
register writes (`Write`, two bus edges each, queued in order), a stopped or returning reference
(`Reference`), and linear ramps of temperature, supply, drift factor or gain factor (`Ramp`).
`preset_writes` and `startup_writes` give the writes of the two usual starts. A start-up of the model at
N = 17 takes about 0.8 s of CPU.

## Running the bench

You run the bench with `signoff sim signoff/sustileclock.toml logic --corner tt`, or directly with
`python3 benches/logic.py`, which works in `SIGNOFF_DIR` or a temporary folder. Names of cases after the
command run only those cases, for example `python3 benches/logic.py ref_loss hops`. The build log and the
cocotb log (`cases.log`, with every check) stay in the folder.

Each reference period is one slot of 4 ns. The bench raises `clk_ref`, reads the logic's outputs once
they have settled, clocks the port with the same word and bus, and steps the plant with the codes. A
quarter period after the edge it drives the new TDC word and the next bus phase. The divider edges that
the plant returns drive `clk_div`, high for half a reference period, and clock the port's watchdog. When a
case stops the reference, the slots go on without `clk_ref` edges, so the divider keeps running on the held
codes.

The bench prints each case's figures as `case_figure = value` and its failures as `case_failures`, then
`cases`, `port_mismatches`, `failures` and `cpu_min`. A failure is a failed check or a period in which the
port's codes, P, S, sync or lock differ from the RTL's (between edges, while the reference is stopped, P and
S are left out because the port moves them at the falling edge that it runs with the next rising edge). A
case that stops with an error counts as a failed check. The bench exits non-zero without figures when
Icarus or cocotb is missing, a source, case or port file is missing, or a case writes no result.

## Cases

Every case starts from reset. Unless a case says otherwise, the plant is the nominal set at 25 C and
0.7 V.

| Case | What it does | Checks |
|---|---|---|
| startup | Start-up ending at each N from 12 to 23, twelve runs with their own start phases | lock, tracking at N with P and S right, the range of the start-up rule, every entry valid, within 0.5% of N x fref, 32 codes from both rails, k within 15% of G_nom / G, band step within 5% and 2 codes, abs(e) at most 2 over 300 cycles |
| hops | Start-up at 12, then 23, 12, up through every N and down again | each relock within 750 cycles (3 us), P and S, no search, abs(e) at most 2 in lock over the next 50 cycles |
| hops_random | Start-up at 17, then 24 hops drawn from a fixed seed | as hops |
| ref_loss | Preset lock at N = 12, reference stopped for 1 us | lock cleared within 60 ns of the last falling edge, no rise while the reference is absent, relock within 750 cycles, sticky loss bit |
| temperature_ramp | Start-up at N = 23, then 25 to 125 C over 10,000 cycles and to -40 C over 16,000 | lock never drops, abs(e) at most 6, no loss or cal_fail recorded, no entry failed |
| supply_ramp | Start-up at N = 12, then 0.70 to 0.735 V over 8,000 cycles and to 0.665 V over 16,000 | as temperature_ramp |
| drift | Start-up at N = 20, DCO 10% faster over 4,000 cycles, then held | lock returns within 4,000 cycles of the ramp's end and holds 1,000, no entry failed, tracking at N = 20 |
| unreachable_high | Table scaled so that the fastest code runs at 5.61 GHz | start-up ends, lock at N = 20, cal_fail with N = 23, only N = 23 failed, hold without lock at N = 23, relock at N = 21 |
| unreachable_low | Table scaled so that the slowest code runs at 3.125 GHz | start-up ends in hold without lock at N = 12, cal_fail with N = 12, only N = 12 failed, lock at N = 13 |
| band_gap | Frequency 12% higher from band 42 up | every N with a code within 88 of mid-scale calibrated, an N without one failed, cal_fail, lock at N = 20 |
| late_release | Re-alignment delay of 150 ps, so many first samples saturate | start-up at N = 12 locks with every entry as in startup, some first samples saturated |
| manual | Manual mode at N = 17 from preset codes, new codes and N = 22, then idle | codes, P and S on the outputs, the plant at the manual codes, no lock, sync held in idle |
| register_writes | Start-up at 12, then N requests of 11, 24, 0, 31 and one with an upper bit, an unmapped address, the loop register, then a request for 23 followed 3 cycles later by one for 17 and a request for 30 during the pull-in | each bad write refused with pslverr and nothing changed, lock held, the error bit set and cleared, lock at 17 within 750 cycles with every entry still valid |
| reset_in_search | Start-up at 17, reset 40 cycles into the search, start-up again | reset codes and sync on the outputs, idle with an empty table, then start-up as in startup |
| tdc_offset | The TDC as first built: a zero-lag word of 7 ones on both sides, two-code bins, the sign flipping where the word falls to 7, 13 steps below lock, stage delays 30% short and the DCO gain 30% high (G about 0.38, as at fast), start-up at N = 23 | as startup (k within 15%, band step within 5% and 2 codes), then lock held 300 cycles with abs(e) at most 3, one two-code bin past 1 |
| loop_ranges | Start-up at 20, then LOOP writes in lock of targets 63, 0, 15 and 21, kp 0, 31, 129 and 255, ki 0, 15 and 65 above kp 64, and one with bit 22 set, each followed by a read of LOOP and STATUS, a clear of STATUS[11] and 200 cycles. Then the ends of the ranges (target 16, kp 32, ki 16, and target 20, kp 128, ki 128) and the reset values, 400 cycles each, and a hop to 17 | each bad write refused with pslverr, LOOP unchanged, STATUS[11] set, abs(e) at most 2 in lock after them, the ends taken, lock held throughout, no search, every entry unchanged and valid, no loss or cal_fail, relock at 17 within 750 cycles with no search |
| index_ranges | Start-up at 20, entry 5 (N = 17) selected, then TABLE_INDEX writes in lock of 12, 13, 14, 15 and 0x13, each followed by reads of TABLE_INDEX, STATUS, TABLE_CODES and TABLE_GAIN and 200 cycles, then a hop to 17 | each bad write refused with pslverr and STATUS[11], the entry of N = 17 still selected and read (the entries of N = 12 and 17 differ in band, so an alias of entry 0 would show), lock held, no search, every entry unchanged and valid, relock at 17 within 750 cycles with no search |

The ramps are far faster than a die can heat or its supply can move, so they test the band moves in
tracking harder than operation does.

## Results

From `signoff sim signoff/sustileclock.toml logic --corner tt` on commit 7e8a5ed (the RTL with the band
moves in tracking, the stored integrator level and the port of the control logic), model plant, Icarus 13,
cocotb 2.1.0. The whole run took 1.70 CPU-minutes for 14 cases. The port was compared with the RTL in every
reference period and differed in none (`port_mismatches = 0`), and `failures = 0`.

| Case | Result | Figures |
|---|---|---|
| startup | pass, 780 checks | lock after at most 4,450 cycles, k error at most 3.4% against G_nom / G with the mean stage delay of taps 10 to 30, band step at most 2.1 codes off, stored codes at least 53 codes from a rail, peak abs(e) 1 |
| hops | pass, 76 checks | relock at most 68 cycles, peak abs(e) 2, no search |
| hops_random | pass, 76 checks | relock at most 68 cycles, peak abs(e) 1, no search |
| ref_loss | pass, 6 checks | lock cleared 38.1 ns after the last falling edge, no rise, relock 197 cycles after the return |
| temperature_ramp | pass, 7 checks | no lock drop, peak abs(e) 3, one band move |
| supply_ramp | pass, 7 checks | no lock drop, peak abs(e) 5, seven band moves |
| drift | pass, 7 checks | two lock drops during the ramp, lock back 129 cycles after its end, no entry failed |
| unreachable_high | pass, 60 checks | only N = 23 failed, lock at N = 20 and 21, hold without lock at N = 23 |
| unreachable_low | pass, 59 checks | start-up ended in hold after 4,042 cycles |
| band_gap | pass, 17 checks | N = 15 inside the gap, failed |
| late_release | pass, 64 checks | 50 of 135 first samples saturated, no band move in pre-lock |
| manual | pass, 7 checks | plant at 2.602 GHz on the manual codes |
| register_writes | pass, 23 checks | lock at 17 after 16 cycles |
| reset_in_search | pass, 67 checks | lock 4,399 cycles after the second start-up |

With the normalisation that keeps its swing off the TDC's zero (work tree after commit 380b673, not
committed), `signoff sim signoff/sustileclock.toml logic --out build/norm/logic` ran the 15 cases in
2.20 CPU-minutes with `failures = 0` and `port_mismatches = 0`. The figures that moved against the table
above: startup k error at most 6.0% and band step at most 3.1 codes off, lock after at most 4,529 cycles,
relock at most 66 cycles (hops) and 69 (hops_random). The
tdc_offset case passed its 64 checks: lock after 4,992 cycles, k within 2.9% of G_nom / G (k G / G_nom
0.986 to 1.029), peak abs(e) 1 in lock. The same case on the model with the normalisation of commit 380b673
(a lead-in of -D/2 and a swing to 3D/2 below lock) gave k G / G_nom of 0.72 to 0.80 on three seeds, run
in Python with that commit's port, not on the RTL.

With the register ranges (work tree after commit 3a27fbe, not committed at the time of the run),
`python3 benches/logic.py` ran all 17 cases in 1.11 CPU-minutes with `failures = 0` and
`port_mismatches = 0` (Icarus 13, cocotb 2.1.0). It was run directly, not through signoff. The two new cases gave these figures.

| Case | Result | Figures |
|---|---|---|
| loop_ranges | pass, 50 checks | 12 writes refused, peak abs(e) 1 in lock after them and 4 after the target moved to 16 and back, no lock drop, relock at 17 after 42 cycles |
| index_ranges | pass, 33 checks | 5 writes refused, peak abs(e) 1 in lock, no lock drop, relock at 17 after 60 cycles |

The same two cases on the RTL and port of commit 3a27fbe, before the ranges, failed 40 of 50 and 20 of
33 checks. Every bad value was taken. In loop_ranges the loop lost lock once, with abs(e) up to 43 in
lock, set the sticky loss bit, searched N = 20 again and stored its entry anew, which is the lost entry
that the design review found for a target of 63. In index_ranges indices 12 to 15 read entry 0.

On the RTL before the band moves in tracking (commit 38d3698), the drift case failed as the review of
the first loop found: lock did not return within 4,000 cycles of the ramp's end and N = 20 was marked
failed. The late_release case passed on the search before its change for saturated first samples too, so
it covers that change without telling the two apart.

## Fault

`tests/faults/loop_filter_sign.patch` inverts the sign of e in both paths of the loop filter. Applied to a
copy of commit 2c2b830 and run there with `python3 benches/logic.py` (4.83 CPU-minutes), the bench gave
`failures = 534860`: 1,005 failed checks in 13 of the 14 cases, and the port differed from the RTL in
533,855 periods. No start-up, hop or preset locked. Only the manual case, which has no loop, passed.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| abs(e) reached 3 in lock after the first hop into N = 16 (hops case) | The stored fine code is an integer and the DCO needed about 0.4 code more, which the proportional path holds as 1 to 2 steps of error until the integrator removes it with its time constant of about 64 cycles. The lock flag sets on 32 samples within 2 steps while that error is still there | The table stores the integrator with two fractional bits, and a hop holds the integrator for 32 samples while the proportional path removes the re-alignment offset (logic bench failures 0 on commit 7e8a5ed) |

## Limitations

- The plant has no phase noise and no bubbles, and its fine code is linear between the two measured ends
  of each band apart from the DAC's own DNL.
- The temperature and supply moves of the DCO are estimates until the DCO bench measures them, and the
  TDC's supply dependence is not modelled.
- The nominal set is one plausible typical corner; the bench does not run at the slow and fast corners.
  Only tdc_offset runs a plant with the measured TDC's dead zone and two-code bins.
