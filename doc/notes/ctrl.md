# Control logic

`sustileclock_ctrl` closes the loop of the PLL. It decodes the TDC word into a phase error, runs a PI filter into the DCO's fine code, searches band and fine code for each N, measures the loop gain and the band step, stores the results in a 12-entry table, and detects lock. You drive it through an APB-style register port. Everything runs on `clk_ref`, except a small reference-loss watchdog clocked by `clk_div`.

The source is in `rtl/`, one module a file. Icarus, Verilator and Yosys (`read_slang`) all read it.

## Timing

The TDC word is captured on the falling edge of `clk_ref`, half a period after the rising edge, when the TDC has finished for any error under half a period. The DCO codes change on the next rising edge, so the loop has one reference cycle of delay. `div_p` and `div_s` change on the falling edge. `div_sync` comes from a rising-edge register and stays high for two full periods.

The rising edge on which `div_sync` falls is the release edge. The divider puts its first edge near the lock point one period later, so the first valid TDC sample is the one captured on the falling edge after the next rising edge. The logic uses it on the second rising edge after the release edge. Samples seen before that are ignored.

Note that the path from the falling-edge error register through the loop filter into `dco_fine` has half a period (2 ns) to settle. The flow must time it as such. To keep it short, the products of the gains and k are formed a cycle ahead, so the path holds one multiply by e and one three-input add. On the flattened generic netlist from Yosys, `ltp -noff` finds 76 cells on the deepest path of the whole design.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk_ref | in | 1 | 250 MHz reference, the clock of the logic |
| rst_n | in | 1 | asynchronous reset, active low |
| clk_div | in | 1 | divided DCO clock, used by the watchdog only |
| tdc_q | in | 40 | thermometer word, q[i] = 1 when the leading edge passed tap i |
| tdc_sign | in | 1 | 1 when ref led |
| dco_range | out | 2 | coarse range |
| dco_band | out | 6 | band, up is faster |
| dco_fine | out | 8 | fine code, up is faster |
| div_p | out | 3 | P = N div 4, changes on the falling edge |
| div_s | out | 2 | S = N mod 4, changes on the falling edge |
| div_sync | out | 1 | re-alignment request |
| lock | out | 1 | lock flag |
| psel, penable, pwrite | in | 1 each | APB control |
| paddr | in | 8 | byte address |
| pwdata | in | 32 | write data |
| prdata | out | 32 | read data, zero while psel is low |
| pready | out | 1 | always high, no wait states |
| pslverr | out | 1 | high in the access phase of a refused write or an unmapped address |

## Registers

Addresses are byte offsets. A write takes effect on the rising edge that ends its access phase.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] mode. Writing starts it: 0 idle, 1 start-up, 2 preset tracking, 3 manual | 0 |
| 0x04 | N_REQUEST | rw | [4:0] requested N. A value outside 12 to 23 (or with upper bits set) is refused with pslverr, sets STATUS[11] and changes nothing | 12 |
| 0x08 | PRESET | rw | [1:0] range, [13:8] band, [23:16] fine. Used by preset tracking and manual mode | 0, 32, 128 |
| 0x0C | PRESET_GAIN | rw | [10:0] k in Q3.8, [23:16] band step in fine codes (0 is unknown) | 256, 0 |
| 0x10 | LOOP | rw | [7:0] kp in Q0.8, 32 to 128. [15:8] ki in Q0.14, 16 up to kp. [21:16] target, 16 to 20. A write with any field outside its range (or with upper bits set) is refused with pslverr, sets STATUS[11] and changes no field | 64, 64, 20 |
| 0x14 | STATUS | ro, w1c | [3:0] state, [8] lock, [9] loss of lock (sticky, w1c), [10] cal_fail (sticky, w1c), [11] refused write (sticky, w1c), [12] reference lost (live), [20:16] N of the last cal_fail, [28:24] active N | 0 |
| 0x18 | CODES | ro | [1:0] range, [13:8] band, [23:16] fine, as driven now | |
| 0x1C | GAIN | ro | [10:0] k in use, [23:16] band step in use | |
| 0x20 | TABLE_INDEX | rw | [3:0] entry, 0 for N = 12 to 11 for N = 23. Any other value (or one with upper bits set) is refused with pslverr, sets STATUS[11] and keeps the selected entry | 0 |
| 0x24 | TABLE_CODES | ro | [5:0] band, [15:8] fine, [17:16] quarter codes of the stored level, [30] failed, [31] valid, of the selected entry | |
| 0x28 | TABLE_GAIN | ro | [10:0] k, [23:16] band step, of the selected entry | |
| 0x2C | TABLE_STATUS | ro | [11:0] valid entries, [27:16] failed entries | 0 |

The state codes are 0 idle, 1 manual, 2 bias wait, 3 range choice, 4 search, 5 pre-lock, 6 normalisation, 7 tracking and 8 hold.

### Register ranges

The ranges of the loop register and the table index come from what the logic can use without losing lock or a calibrated entry. A write out of range is refused the same way as an out-of-range N, in the RTL and in the Python port alike.

The target sets the ones of the reference-leading word at lock. The normalisation's fine steps swing the phase from (D + L) G steps above lock to (D - L) G below it, 15 and 10 steps at G = 0.39 (fast with the DCO gain 30% high), and the swing drifts up over its groups. The word saturates at 40 ones, and near zero lag the reference-leading word holds 2 ones (3 at fast, 125 C). The lower end keeps the bottom of the swing more than a two-code bin above that word. The upper end is the reset value, because the top of the swing already comes within a few steps of saturation there at fast (the normalisation review among the open items). In a run by hand of the Python port on the model's plant (start-up at N = 12, 17 and 23, not a bench), every entry was valid with k G / G_nom within 10% of nominal at targets 14, 16, 18, 20 and 22, on the nominal plant, on a fast-like plant (two-code bins, a floor of 3 ones, steps 30% short and the DCO gain 30% high) and on a slow-like one (steps 30% long, the gain 30% low). Target 12 on the fast-like plant stored k G / G_nom of 0.86, and target 24 raised cal_fail there.

kp and ki set the proportional and integral gains, with Kp x G_nom = 0.07 and Ki = Kp / 64 at the reset values. A gain of 0 opens its path, and with kp at 0 the loop never locks. Saturation raises kp twice and ki 16 times. With k twice its right value the raised proportional path has a loop gain of kp / 256 x 1.12, which passes 1, the limit with one cycle of delay, at kp 228. In the Python port a hop with kp at 255 and the DCO's fine gain doubled did not relock within 2,000 cycles, and the upper end keeps that gain near half the limit. A ki above kp rings under the raised gains. In the Python port a hop after the DCO's fine gain had moved 15% saturated and took 370 to 400 cycles to relock with ki at twice and four times kp. Below the lower end of kp, lock took up to 393 cycles from a preset with kp at 16, and dropped once with k half its right value. The lower end of ki keeps the integral's time constant, 64 kp / ki cycles, within 512 cycles. The roots of the sampled loop (one cycle of delay, k off by up to a factor of two either way, gains nominal or raised) stay inside the unit circle over the whole range.

The table holds 12 entries. Before indices were checked, 12 to 15 read entry 0.

In `yosys synth -flatten` the checks add 77 generic cells (11,964 before them, 12,041 with them and the old guard that sent indices 12 to 15 to entry 0). That guard is no longer needed, and without it the block maps to 11,598 cells.

## Normal operation

To start from preset codes, as the benches do, write N_REQUEST, PRESET and PRESET_GAIN, then write 2 to CONTROL. The logic sets P and S, re-aligns, loads the integrator with the preset fine code and closes the loop with the preset k. Start-up search and normalisation are skipped, and lock detection runs.

To calibrate, write N_REQUEST and then 1 to CONTROL. The sequencer waits BIAS_CYCLES for the bias, chooses the coarse range, and then, for each N from 12 to 23, searches, pre-locks and normalises, storing band, fine level, k and band step in the table. It ends in lock at the requested N. The start-up case below takes 4,476 reference cycles (17.9 us).

A write to N_REQUEST while tracking is a hop. The codes of the N being left are written back to its entry if it is locked, the entry of the new N is loaded, the divider is re-aligned and the loop closes. For the first 32 valid samples the integrator stays at the stored level while the proportional path removes the phase offset of the re-alignment. An entry that was never calibrated is calibrated on the spot, and a failed entry leaves the logic in hold without lock.

## Modules

### tdc_decode

It counts the ones of the word, so a bubble costs at most one step, and forms e = m - target when ref led and e = -m - target when div led. With target 20, e runs from +20 (ref led by 40 steps) to -60, and it is continuous at the crossing because both m = 0 cases give -20. m = 40 is saturation, and its direction is the sign bit. A bubble in a saturated word reads as 39 and is not taken as saturation. It also toggles a strobe on every capture, which the co-simulation wrapper brings out.

### loop_filter

On each rising edge with a valid sample, the filter forms s = integrator + e x k x ki. The integrator takes s clamped to the fine range, which stops wind-up. The code is fine = floor(s + e x k x kp + r), clamped to 0 to 255, where r is the fraction that the previous code dropped. The products ki x k and kp x k, and their raised versions, are registered one cycle ahead of their use.

| Quantity | Format | Default | Note |
|---|---|---|---|
| e | 8-bit signed | | |
| k | unsigned Q3.8, 11 bits | 256 (1.0) | 1/4 to 4 is 64 to 1024 |
| kp | unsigned Q0.8 | 64 (0.25 code a step) | Kp x G_nom = 0.07 |
| ki | unsigned Q0.14 | 64 (1/256 code a step) | Ki = Kp / 64 |
| ki x k, kp x k | unsigned, Q.22 and Q.16, 27 bits | | registered, exact |
| integrator | signed, 22 fractional bits, 36 bits | | exact |
| r | unsigned Q0.10 | 0 | fraction carried to the next code |
| level | unsigned Q8.2, 10 bits | | integrator cut to a quarter code |
| load level | unsigned Q8.3, 11 bits | | integer codes, or a stored level with a half quarter code added |

The smallest integrator step (e = 1, k = 1/4, ki = 1/256) is 2^-10 code, and every product is kept in full, so no quantisation inside the filter limits lock.

The fine code is dithered by first-order error feedback. The fraction that a code drops is added to the next sum, so the mean code equals the filter output, and the phase error that the code's LSB leaves stays under G steps. A rounded code would move only once the proportional path had built half a code, which takes 0.5 / (Kp x k) = 7.1 x G steps of phase error, and the integrator needs hundreds of cycles to remove such a residue. r keeps the upper 10 of the 22 fractional bits. It is left unchanged while the code is clamped at a rail. The lower bits it drops bias the mean code by under 2^-10, which the integrator removes.

While e is saturated, kp doubles and ki rises 16 times. The gains return after 8 samples in range. After a band move in tracking they stay raised for 32 samples. Nothing else raises them. In preset tracking the first valid sample after the release (about 10 steps off in the loop benches) is an ordinary sample, so the gains stay nominal unless it saturates.

The integrator is also brought out as a code with two fractional bits (`level`). The sequencer stores it in the table and relearns the band step after a move from it.

A load takes a level with three fractional bits. The code is its integer part, and r takes the fraction, so the mean code starts at the loaded level. A load from the table starts a pull-in. For the next PULL_IN_CYCLES (32) valid samples the integral path is off, and the integrator keeps the stored level while the proportional path removes the phase offset that the re-alignment leaves. The offset reaches about 30 steps with the model's plant. Had it been integrated, it would have moved the level by about half a code, and the integrator would have removed that with its time constant of about 64 cycles, after lock had set. A band move ends the pull-in. Loads of a preset, search or pre-lock code start no pull-in, because those codes are not known to be right.

During normalisation the filter is held. It then drives the mean of its recent output, a running average over about 32 cycles kept with 10 fractional bits and dithered by first-order error feedback through the same r. Holding the integrator alone was not enough, because in lock the output dithers between two codes (see the design failures below).

### search

It searches band[5:0] with the fine code at 128 and then fine[7:4] with fine[3:0] at 8, one bit a step from the top. For each bit it re-aligns and observes the valid samples (3 for the upper eight bits, 8 for the last two). If a sample saturates after one in range, or the last sample saturates, the direction of the latest such saturation decides. Otherwise the DCO is slow when the last e is above the first. A slow result keeps the bit. The range choice uses the same decision as a single probe.

Saturated samples at the start of a window, before any sample in range, do not decide. The re-alignment offset alone can saturate them, because the release falls anywhere in one DCO period (about +22 steps at the late end at fast, -40 C, N = 12, past the +20 of saturation). They enter the drift test at their clipped value (e = +20 or -60 at target 20), so a window that starts saturated with ref leading and comes into range reads fast, as its phase must have fallen.

### normalise

It starts in lock with the filter held at code c. The run is a lead-in at c - D - L, then 8 groups of +D, +D, -D, -D (D = 32, L = 6), each followed by one creep code at c - r, and a rise. If the band is not at an end, 8 groups of band b+1 with c - D, band b, band b-1 with c + D and band b with c + 1 follow. The run ends with a lead-out at c + D/2 and then c. The phase change that each test code causes is read two edges later and summed with its sign, giving F for the fine steps and B for the band pulses. The creep codes, the rise and the lead-out are not summed.

| Result | Formula |
|---|---|
| k (Q3.8) | 287 x D x 8 / F, with G_nom = 287/1024 = 0.280 |
| band step (codes) | D + B x 2D / F |

The fine steps swing the phase from (D + L) G steps above the lock point to (D - L) G below it. The TDC saturates 20 steps above lock. Below lock, the TDC as first built holds its zero-lag word of 5 to 7 ones over a dead zone and then jumps about 12 codes as the sign flips, 13 to 15 steps below lock. A step that reaches the dead zone reads several codes short, so the whole swing must stay on the reference-leading side. At G = 0.39 (fast with the DCO gain 30% high) it runs from 15 steps above lock to 10 below, and L puts it off centre because the room below lock is the smaller.

Over the run the phase must climb through at least one TDC bin, so that the quantisation error of the top and bottom readings averages out with bins two codes wide. The swing itself drifts the phase up by up to about 6 G^2 steps a group, because the divider's period is the inverse of the frequency, and that is enough from G = 0.25 up, where the room for the swing is smallest. Below that, the creep code adds r x G a group, with r set from the sum of the first two fine steps (about 64 G): 0 at 16 or more, 4 at 8 or more and 8 below, so that the phase climbs 3.5 to 7 steps over the seven creep codes. With the bins two codes wide, a climb of one and a half bins still leaves a few percent of error, so the creep is made larger where there is room.

A band pulse moves the phase down by (band step - D) G. The rise (to c + 3D/2 + L - s/2 + 7r, with s the band step in use, or 2D when there is none) takes back the creep and leaves the phase about half that pulse above lock, so that the pulses sit either side of it. The one-code creep in each band group averages the TDC quantisation of the pulses. The held code dithers by one code, so the test codes are clamped to the fine range, which keeps a run that starts exactly D from a rail from wrapping to the far rail.

The lead-in, the creep and the centred rise cost 152 generic cells of the whole block in `yosys synth -flatten` (11,812 on commit 380b673, 11,964 with them). The whole logic with them went through the OpenROAD flow in a run of the flow bench beside this change (15,454 cells, setup slack 176 ps at slow, hold slack 18.3 ps at fast, no route violation, run flow1, with the TDC word input delay of 600 ps that the SDC held before this change).

k is clamped to 1/4 to 4. A result outside that range, a saturated sample during the run, or F of zero or less raises cal_fail with the N. The entry stays valid with the clamped k. The band step is measured only when the band is between 1 and 62. Otherwise the entry keeps the band step in use before.

### lock_detect

Lock is set after 32 consecutive valid samples with |e| at most 2 (saturated samples never count). While locked, 4 consecutive saturated samples or 16 consecutive samples with |e| above 6 drop lock and raise a loss event. Loss detection is blanked for 128 cycles after every re-alignment, which covers the pull-in, and for 32 cycles after every band move in tracking. A move also restarts the wide, saturated and lock-window counts.

After a move, a band step that is off by a few codes leaves a frequency error that the loop removes in 50 to 200 cycles, with |e| up to about 24 on the way. Until the lock window holds again (32 samples with |e| at most 2), the wide rule therefore counts only samples with |e| above 20 or saturated. It returns to 6 after 256 cycles at the latest. The saturation rule stays as it is. The detector is frozen during normalisation. Samples before the first valid one after a release are never counted, and the count starts from that sample, so a first sample 10 steps off only delays lock.

### sequencer

| Stage | Rule |
|---|---|
| Bias wait | BIAS_CYCLES (128) with div_sync held high |
| Range | Probe range 0 to 3 at band 63 - RANGE_MARGIN_BANDS (3, the DCO bench's margin), fine 128, N = 23. The first range that runs faster is kept, else range 3 |
| Pre-lock | Close the loop from the search result. If the code sits within 32 codes of a rail for 16 valid samples, move the band one step towards that rail, load the fine code offset by the band step, and re-align |
| Band moves | At most two for each N, never past 0 or 63, never back to a band already tried. A move that breaks a rule, or 1,024 cycles without lock, marks the N invalid with cal_fail and its N, and the sweep goes on |
| Normalise | Once locked with the code 32 codes from both rails |
| End | Lock at the requested N only if its entry is valid, else hold |

Each table entry holds the band, the fine level, k and the band step. The fine level is the integrator with two fractional bits (`level`), taken at the end of normalisation and on a hop away from a locked N. It is loaded at the middle of its quarter code, within an eighth of a code of the integrator that it came from, and starts a pull-in (see loop_filter).

The table's 420 bits have no reset. The loop reads an entry only while it is valid, and an entry is valid only once it has been written. A 12-bit mask of written entries, cleared by reset, makes an entry that was never written read back as zero on the register port, as it did when the table was reset, so the reset test sees no unknown output and the Python port still matches at every edge.

The band step for a move is taken from the valid entry whose band lies nearest the step being made, or from the band step in use when no entry has one.

While tracking, the following rules apply:
- When a valid sample is in range (not saturated) and the code is within 32 codes of a rail, the band moves one step towards it, whether or not lock is set, and the integrator is offset by the band step at the same edge, with the loop closed. Moves are at least 64 cycles apart. A band step of zero disables them. With a band step of at most 170 codes, a move from code 224 lands near 54, clear of the other margin.
- Loss of lock is blanked for 32 cycles after a move, and its wide rule is widened until lock holds again (see lock_detect).
- The band step is relearned 63 cycles after each move, from the change of the integrator since the move (kept with two fractional bits). A result more than a quarter away from the step used is discarded. A kept result becomes the band step in use and is used for the next moves of the same entry, ahead of the table scan. It is dropped when the filter is loaded or tracking ends, and a hop away while locked stores it in the entry with the current band.
- When e stays saturated with the code at 0 or 255 for 16 valid samples, the N is searched and calibrated again. If that entry was valid, a failed pre-lock searches once more before the entry is marked failed. When that second search fails too, the entry is marked failed with cal_fail, and the logic holds without lock at the last codes that had lock (band and fine), so the tile keeps a clock near its frequency instead of the last trial codes. If the N was never locked since it was entered, those are the codes that it was entered with.
- A loss event sets the sticky loss bit, re-aligns, and relocks from the held codes.

Note that the relearned step is read over a fixed window, so a steady drift adds its own change over that window. In the ramp case below the steps were relearned as 76 and 75 codes against a true step of about 82. Under the slow drift of the drift case they read 88 to 93 codes against true steps of 87 to 93.

### ref_watchdog

A toggle flop on `clk_ref` is synchronised into the `clk_div` domain by two flops. After 8 divider cycles without a toggle, `ref_lost` rises and clears the lock output at once, without the reference clock. When the reference returns, the logic sees `ref_lost` through two flops, sets the sticky loss bit if it was locked, and re-aligns. While the divider is held by `div_sync`, the watchdog does not count.

## Parameters

| Module | Parameter | Default |
|---|---|---|
| sustileclock_ctrl | RANGE_MARGIN_BANDS | 3 |
| sustileclock_ctrl | BIAS_CYCLES | 128 |
| sequencer | SYNC_CYCLES, SAMPLE_LATENCY | 2, 2 |
| sequencer | RAIL_MARGIN, RAIL_CYCLES, PRELOCK_CYCLES | 32, 16, 1024 |
| sequencer | TRACK_MARGIN, TRACK_COOLDOWN, RESEARCH_CYCLES | 32, 64, 16 |
| loop_filter | CALM_CYCLES, MOVE_CYCLES, PULL_IN_CYCLES | 8, 32, 32 |
| lock_detect | LOCK_CYCLES, LOCK_LIMIT, WIDE_LIMIT, WIDE_CYCLES, SAT_CYCLES, BLANK_CYCLES, MOVE_BLANK_CYCLES, SETTLE_CYCLES, SETTLE_LIMIT | 32, 2, 6, 16, 4, 128, 32, 256, 20 |
| normalise | STEP, PAIRS, PULSES, LIFT, GAIN_NOMINAL | 32, 8, 8, 6, 287 |
| ref_watchdog | LIMIT | 8 |

## Co-simulation wrapper

`benches/ctrl_cosim.sv` (module `ctrl_cosim`) puts the logic into ngspice's d_cosim with Icarus (`simulation="ivlng"`). It has one 44-bit input vector `din` and one 33-bit output vector `dout`. Each is declared as two ports because the Icarus shim of ngspice 45 keeps a port in a 32-bit word and hangs on a wider one. d_cosim lists the ports in order, most significant bit first, so the instance sees exactly one vector each: `[din43 ... din0]` and `[dout32 ... dout0]`.

| Bits | Signal |
|---|---|
| din[0] | rst_n |
| din[1] | clk_ref |
| din[2] | clk_div |
| din[3] | tdc_sign |
| din[43:4] | tdc_q[39:0] |
| dout[1:0] | dco_range |
| dout[7:2] | dco_band |
| dout[15:8] | dco_fine |
| dout[18:16] | div_p |
| dout[20:19] | div_s |
| dout[21] | div_sync |
| dout[22] | lock |
| dout[30:23] | captured e, two's complement |
| dout[31] | toggles on each capture of e |
| dout[32] | cal_fail |

After `rst_n` rises, the wrapper writes N, the preset codes, k and the band step, then MODE to CONTROL (2 preset tracking, the default, or 1 start-up). A bench sets them at compile time, for example `iverilog -g2012 -s ctrl_cosim -P ctrl_cosim.N=12 -P ctrl_cosim.BAND=22 ... benches/ctrl_cosim.sv rtl/*.sv`. Parameters are MODE, N, RANGE, BAND, FINE, K (Q3.8) and BANDSTEP.

`make cosim-smoke` compiles it and runs `benches/ctrl_cosim_smoke.sp`. In that deck pulse sources with 20 ps edges drive the bridges, every bridge delay is set, and d_cosim has `delay=1e-12`. The TDC word is 20 ones with ref leading until 700 ns, then 30 ones. The run gave the following figures (7.1 s of CPU, 4.7 s of it user time).

| Figure | Value |
|---|---|
| div_sync falls | 70.0 ns |
| lock rises | 202.0 ns |
| band, fine, P, S at 600 ns | 22, 124, 3, 0 |
| e at 600 ns, at 1000 ns | 0, +10 |
| fine at 1000 ns | 130 (the code dithers) |
| lock falls after the word steps to e = +10 | 766.0 ns (16 cycles) |
| period of the strobe | 8 ns |

The input bridges have equal thresholds (`in_low=0.35 in_high=0.35`). Between two unequal thresholds adc_bridge drives the unknown state, and Icarus takes 0 to x and x to 1 as two rising edges, so every edge that spends a time step between them clocks the logic twice. You must keep the thresholds equal in any deck that uses the wrapper. The logic has no defence against it, since each flop simply sees an extra edge. With 200 ps edges and thresholds of 0.3 and 0.4 V, the logic saw 500 rising edges of `clk_ref` in 1 us, captured e every 4 ns and never locked. With equal thresholds it saw 250 and locked at 202.1 ns. `make cosim-smoke` fails unless the strobe period is 8 ns.

## Verification

You run the checks with these make targets:
- `make rtl` compiles with Icarus (`-g2012 -Wall`), lints with Verilator (`--lint-only -Wall`) and synthesises with Yosys (`check -assert`). It fails on any error, any Verilator warning and any problem that Yosys finds. The only waiver is the unused strobe in the top, with its reason in the source. Yosys (`synth -flatten`) maps the design to 11,598 generic cells, of which 1,098 are flops, and `ltp -noff` finds a deepest path of 76 cells, on the logic with the register ranges.
- `make rtl-test` runs `tests/test_rtl.py`, which compiles the testbenches and runs each case (about 55 s of CPU). The two known misses below are marked as expected failures, strictly, so a case that starts to pass is reported.
- `make cosim-smoke` runs the ngspice smoke deck.
- `python3 benches/ctrl.py` is the signoff command bench of seven testbench cases (drift, drift_ramp, move_residual, move_short, research_fail, ref_loss and startup). It compiles `tests/rtl/tb_ctrl.sv` in Icarus, runs each case in `SIGNOFF_DIR` or a temporary folder, and prints each case's figures as CASE_NAME, then `failures` (the failed checks of all seven) and `cpu_min`. It exits non-zero without a figure when a tool is missing, a run fails, or a case prints a figure other than exactly once or no verdict (0.5 CPU-minutes).
- `python3 benches/reset.py` is the signoff command bench of the reset test. It compiles and runs `tests/rtl/tb_reset.sv` in Icarus, in `SIGNOFF_DIR` or a temporary folder, and prints `unknown_outputs` and `checked_edges`. It exits non-zero without a figure when a tool is missing, a run fails, or the output lacks exactly one count of each and a verdict (0.3 s of CPU).

The testbench `tests/rtl/tb_ctrl.sv` closes the loop around a plant in SystemVerilog (`tests/rtl/plant.sv`). Its DCO runs at f = F_top x 1.15^range / (1 + 0.04 (63 - band)) x (1 + 0.00035 fine), so the top band step is 4%, the fine LSB is 0.035% and G is about 0.27 steps a cycle at 5 ps. Its divider counts N DCO periods, restarting from a release point 20.5 steps after the release edge plus a seeded random spread. Its tri-state phase detector is held clear while `div_sync` is high and quantises the edge distance into 40 steps, with saturation, the sign and optional bubbles. Each case prints its checks and ends with PASS or FAIL. All cases pass except the two offset cases, which are misses.

| Case | Plant | Result |
|---|---|---|
| preset_lock | N = 12, preset codes, 10-step phase error, bubbles | first sample e = 10, lock after 51 cycles, peak abs(e) 1 over the next 400 cycles |
| gain_high | as preset_lock, fine LSB 0.074% and 6 ps step (G = 0.45, k = 159), preset at the lock code | lock after 52 cycles, peak abs(e) 2 in cycles 65 to 80 and after lock, 1 after cycle 200, no gain boost |
| gain_low | as gain_high with 0.033% and 6.2 ps (G = 0.20, k = 352) | lock after 52 cycles, peak abs(e) 2 in cycles 65 to 80 and after lock, 1 after cycle 200, no gain boost |
| gain_high_offset | gain_high with the preset 3 codes below and 3 above the lock code | miss: lock after 160 and 177 cycles, not within 80. Peak abs(e) 9 and 12 in cycles 65 to 80. After lock, peak abs(e) 1 |
| gain_low_offset | gain_low with the preset 3 codes below and 3 above | miss: lock after 104 and 148 cycles. Peak abs(e) 3 and 6 in cycles 65 to 80. After lock, peak abs(e) 1 |
| startup | 4 ps step, spread 4 steps, request N = 17 | range 1 chosen, all 12 entries valid within 0.5% of N x fref, every k within 0.7% of G_nom / G, every band step within 1.3 codes, lock after 4,476 cycles |
| hop | start-up at N = 12, then 23, 12, 18 | relock after 38, 38 and 38 cycles, with no search |
| bad_request | preset lock at N = 12 | N = 11, 24, 0, 31 and a stray upper bit refused with pslverr, nothing changed, lock held, error bit cleared by writing one |
| drift | start-up, lock at N = 20, DCO slowed 8% over 128 us and restored | 3 band moves up and 2 down in lock, lock never dropped, peak abs(e) 4 |
| drift_ramp | start-up, lock at N = 20, DCO 10% faster over 4,000 cycles, then held | lock lost on the ramp (steady e near -18), 2 band moves while unlocked, lock 135 cycles after the ramp, no N marked failed, no search |
| late_release | every release 23 steps late, 4.5 ps step, start-up at N = 12 | 11 search windows started saturated and came into range, all 11 decided as the plant's frequency says, all entries valid |
| research_retry | lock at N = 20, DCO 12% faster, then wobbled by 2% through the first pre-lock | first pre-lock failed after 1,024 cycles, a second search, lock 366 cycles later, every entry valid, no cal_fail |
| research_fail | fastest code 5.75 GHz at band 63, fine 200; start-up and lock at N = 23, then the DCO 4% slower over 2,000 cycles | lock lost on the ramp, the code at 255 in band 63, two searches both failed, cal_fail with N = 23, only N = 23 marked failed, held without lock at the last locked codes (band 63, fine 203) for 500 cycles, lock at N = 21 after 38 cycles |
| move_residual | preset lock at N = 20, band 42, fine 219, the DCO slowed 0.002 codes a cycle until the band moves up (true step 68 codes); the stored step 16, 8 and 3 codes short and long, at 5 ps (G = 0.26) and 3.7 ps (G = 0.35) | one move each, lock held in all 12 runs, peak abs(e) 24, 32 samples with abs(e) at most 2 within 194 cycles of the move |
| move_short | as move_residual at N = 23, band 61, fine LSB 0.025% (true step 162 codes); stored steps of 112, 40 and 202 at G = 0.26, 0.45 and 0.20 | exactly one move in 1,500 cycles in each run, settled within 224 cycles |
| ref_loss | preset lock at N = 12, reference stopped for 1 us | lock cleared 38 ns after the reference stopped, sticky loss set, relock 163 cycles after it returned |
| unreachable_high | fastest code 5.61 GHz | cal_fail with N = 23, only N = 23 invalid, lock at N = 20, hold without lock at N = 23, lock again at N = 21 |
| unreachable_low | slowest code 3.125 GHz | cal_fail with N = 12, hold without lock, N = 13 to 23 valid, lock at N = 13 |
| band_gap | frequency jumps 12% above band 41 | the N inside the gap (16) marked invalid with cal_fail, all others valid, lock at N = 20 |
| manual | | preset codes and P, S reach the outputs, no lock flag |

Case `move_sweep` runs one band move of move_residual by hand with `+offset`, `+step`, `+band`, `+gain` and `+observe`, and prints the peak error, the longest run of samples past 6, the settling time and the losses.

The start-up case was also run by hand with TDC steps of 3, 3.5, 6 and 9 ps (G from 0.47 to 0.16). It passed at each. The worst k error was 8.4% (3 ps) and the worst band step error 2.4 codes (3 and 9 ps). The hop case with a first-edge spread of 10 steps relocked within 53 cycles. These runs were made on the logic before the tracking band-move rules and the search rule for leading saturated samples, and have not been repeated since.

`tests/rtl/tb_reset.sv` starts with unknown TDC inputs and checks every output on every reference edge through reset, idle, preset tracking, a read of every register and a start-up with a steady TDC word. It gave reset.unknown_outputs = 0 over 4,917 checked edges. A copy of the logic with the reset of the band register removed gave 230.

`tests/rtl/tb_normalise.sv` runs the normalise module from a held code of 32 that dithers to 31, and from 223 dithering to 224. Every test code stayed in 0 to 122 and 185 to 255. The top one is the rise after the fine steps, which with e held at 0 takes back the largest creep. The module without the clamps wrapped to the far rail in both runs (run on the swing from D/2 above to 3D/2 below lock).

A copy of the logic with the sign of e inverted in the loop filter fails preset_lock, gain_high and hop. The filter with a rounded code in place of the dither fails gain_high (peak abs(e) 4 after lock) and gain_low (3).

### Hops from a stored level

Before the table kept the integrator's level, an entry held the fine code of a single edge, which dithers between two codes, and the integrator integrated the re-alignment's phase offset while the proportional path removed it. Both left the level up to about half a code off after a hop, so the lock flag set while the phase still crept and abs(e) could reach 3 in lock. The table below compares the logic before and after the stored level and the pull-in, on the same plants and seeds. Each figure comes from an RTL simulation in Icarus, the logic bench around the model's plant (`signoff sim signoff/sustileclock.toml logic --corner tt -j 1`) or the testbench's own plant (`tests/rtl/tb_ctrl.sv`). No circuit was simulated.

| Run | Relock cycles before | Relock cycles after | Peak abs(e), 50 cycles after lock, before | After |
|---|---|---|---|---|
| logic bench, hops (24 hops) | 37 to 138 | 37 to 68 | 3 (N = 16, a failed check) | 2 |
| logic bench, hops_random (24 hops) | 37 to 129 | 37 to 68 | 2 | 1 |
| testbench, hop (to 23, 12, 18) | 38, 95, 38 | 38, 38, 38 | 1 | 1 |
| port test, hops (to 23, 12, 18, 18, 13) | at most 71 | 36 each (the repeated 18 is no hop) | | |

Relock cycles of each hop in the logic bench's hops case:

| N | 23 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 22 | 21 | 20 | 19 | 18 | 17 | 16 | 15 | 14 | 13 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| before | 37 | 53 | 106 | 57 | 46 | 57 | 39 | 46 | 58 | 57 | 56 | 44 | 37 | 62 | 40 | 37 | 37 | 59 | 120 | 37 | 54 | 106 | 138 | 119 |
| after | 37 | 62 | 62 | 53 | 47 | 59 | 39 | 55 | 66 | 65 | 65 | 50 | 37 | 66 | 42 | 37 | 37 | 65 | 65 | 37 | 54 | 61 | 68 | 62 |
| peak before | 1 | 2 | 1 | 1 | 2 | 3 | 1 | 2 | 2 | 2 | 2 | 1 | 1 | 2 | 1 | 1 | 1 | 2 | 1 | 1 | 1 | 1 | 1 | 1 |
| peak after | 2 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 1 | 1 |

In a run of the same hop sequence on the port and the model's plant (`pll.simulate`, 400 cycles a hop), the long relocks followed first samples of -23 to -29 steps. A hop with a small first sample takes 37 cycles either way, and one with a first sample near -10 takes a few cycles longer than before, because the integrator no longer helps the pull-in. The logic bench went from 1 failure to none. Its other figures stayed within a few cycles or codes of their earlier values, and the ctrl bench gave the same figures as before, except the start-up rail margin (65 codes against 64) and the held fine code of research_fail (203 against 204, equal to its last locked code in both runs).

With the stored level alone (no pull-in), the hops case passed, but a hop of hops_random to N = 21 reached abs(e) 3 after lock, and relocks still took up to 138 cycles. A study with the port and the model's plant over four more random hop sequences gave the same with a pull-in of 32, 48, 64 or 96 samples (relocks at most 72 cycles, peak abs(e) 2), against up to 139 cycles and a peak of 3 without it. It was run by hand and is not part of a test.

The pull-in does not help a preset code that is off, so gain_high_offset and gain_low_offset are still misses with the figures listed above.

### Band moves with a wrong band step

Three cases of a separate cycle model (G = 0.28, an 8-cycle blank and no raised gains after a move) were run on the RTL in the testbench.

A band step a few codes off was predicted to drop lock after the move, at 3 codes at G = 0.35 and at 8 codes at G = 0.28. On the RTL (move_residual), 3 and 8 codes off never dropped lock, because the gains raised for 32 samples after the move hold the peak at abs(e) 15 and the 32-cycle blank covers most of the wide samples. A sweep with `move_sweep` on the logic before the wider rule found false losses at 16 codes long and 24 codes short at G = 0.35, and at 24 codes long at G = 0.26. At 16 codes long, lock dropped 49 cycles after the move, with a run of 76 samples past 6 and peak abs(e) 20, and the loop settled 216 cycles after the move all the same. With the wider rule of lock_detect, every step from 16 codes short to 16 long kept lock at both gains. At 24 codes long and G = 0.35 lock still drops once, which is left as is.

A band step 40 to 50 codes short was predicted to make the band move back and forth (20 moves in 1,500 cycles). On the RTL (move_short) it does not. With a true step of 162 codes, stored steps from 40 to 202 each gave exactly one move, at G = 0.20, 0.26 and 0.45 (a sweep of 30 runs by hand, before and after the wider rule), settling in 48 to 297 cycles. The move lands the code clear of both margins, and when lock drops the re-alignment clears the phase error, so the pull-in does not overshoot into a margin. Holding further moves until lock returns was tried on a copy of the logic. It gave the same one move here, but with the DCO 10% faster over 1,600 cycles it let the code reach its rail and started a search, where the logic as built made 2 moves and relocked 178 cycles after the ramp. It was not kept.

A re-search whose retry also fails left the DCO on its last trial codes (research_fail held band 63, fine 255 against the last locked fine code 204 at the time, and the failed-retry port case held band 49, fine 154 against band 53, fine 129). The logic now returns to the last locked codes, and both cases check it.

Calibration that would leave a code inside the 32-code margin cannot end, because normalisation starts only when the code is 32 codes from both rails, and the start-up case stores every code at least 64 codes from either rail.

## Python port

`model/ctrl_port.py` holds `CtrlPort`, a bit-true port of `sustileclock_ctrl` for the loop model and the cocotb logic bench. It keeps the RTL's modules as classes with the same registers and equations, and its constructor takes the top's parameters (RANGE_MARGIN_BANDS, BIAS_CYCLES).

| Call | RTL events |
|---|---|
| `reset()` | rst_n pulsed low between edges |
| `ref_edge(tdc_q, tdc_sign, bus)` | one reference period: the falling edge captures the TDC word and updates P and S, then the rising edge samples the bus (psel, penable, pwrite, paddr, pwdata) and updates every other register |
| `div_edge()` | one rising edge of `clk_div` (the watchdog) |

Each call returns the outputs just after its edge, with the call's bus still applied: dco_range, dco_band, dco_fine, div_p, div_s, div_sync, lock, prdata, pready, pslverr, and the captured error and saturated flag. For a register read, you hold the same psel and paddr through the setup and access calls, and prdata of either call is the read data.

`tests/test_ctrl_port.py` closes the loop of the port around a cycle-based copy of the testbench's plant with a fixed seed, writes every input event to a text file, replays it into the RTL through `tests/rtl/tb_port.sv` in Icarus, and requires equal outputs after every event. A divider edge follows each reference period while `div_sync` is low. Every case below ran equal at every event.

| Case | Events | Plant and run |
|---|---|---|
| start-up | 8,932 | start-up, lock at N = 12 after 4,456 cycles, 12 entries valid, k 269 to 275 |
| hops | 9,422 | start-up, then N = 23, 12, 18, 18, 13, each relocked within 36 cycles |
| band moves | 49,016 | lock at N = 20, DCO 10% faster over 4,000 cycles (2 moves while unlocked, lock 135 cycles after the ramp), then 8% slower over 16,000 cycles (2 moves in lock) |
| re-search and retry | 14,696 | DCO 12% faster in lock at N = 20, first pre-lock spoilt by a 2% wobble, second search locks |
| failed retry | 16,718 | as above with the wobble through both pre-locks, N = 20 marked failed with cal_fail, hold at the last locked codes |
| late release | 9,218 | every release 23 steps late at a 4.5 ps step, start-up at N = 15 |
| registers | 1,236 | preset tracking, refused writes (N, loop register and table index out of range), every address read, sticky bits, gains and target changed in lock, manual mode, idle |
| reference loss | 789 | 200 divider edges without the reference, relock 46 cycles after it returns |
| random inputs, three seeds | 55,176 to 61,554 each | start-up, then 30,000 steps of the closed loop with bubbles, random register writes and reads (commands, N requests, gains and targets in and out of range, table indices, presets, unmapped addresses), DCO steps of up to 10%, reference gaps and resets; every state was visited |

The replay does not cover every path. Copies of the port with the tracking margin at 16 codes, with every saturated sample deciding the search, or with the relearned step rounded differently each failed a case. A copy that never cleared the retry flag failed only the test's own check of the search count, and one that did not spoil a normalisation on an invalid sample still ran equal. That flag only shows when a normalisation that the sequencer still waits for sees an invalid sample, which no case produces.

Short tests run on the port alone. They check that a load splits a level into the code and the carried fraction, that the integrator keeps its level through the 32 samples of a pull-in and integrates e with its sign after them or without a pull-in, that a band move ends the pull-in, and that TABLE_CODES returns the quarter codes in [17:16]. For the register ranges, they write each out-of-range value of the loop register and the table index and check pslverr, the unchanged register and STATUS[11], take the ends of each range, check every kp and ki pair and every target and index against its range, and check that a refused index keeps the selected entry.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The testbench plant made every search bit read fast | The plant's phase detector took divider edges while `div_sync` was high, so a stale state measured the first sample as a large div lead | The detector ignores both edges while `div_sync` is high, as the circuit does |
| The first sample after a release landed seconds late | `$urandom % 2001 - 1000` is unsigned in the plant | Cast to int before subtracting |
| k read 8% high and cal_fail came at random | The +D, +D first swing took the phase across the TDC's zero (a double-width bin) and the held code let the phase drift | Swing from D/2 above to 3D/2 below the lock point and hold a dithered code |
| The phase still drifted 0.2 steps a cycle during normalisation at a 3.5 ps step, and saturated | The held integrator sat near the rounding threshold while the real output dithered between two codes | Hold the averaged output instead |
| Band steps read up to 25% low at low bands | With the phase held still, the TDC quantisation error of each pulse was the same every time | Creep the phase by one code in each band group |
| Lock dropped at the second band move in lock (peak abs(e) 14) | The band step from the first N was 3 to 6 codes off two bands away, and with Kp x G = 0.07 each code of error holds about 4.7 steps of phase error | Take the band step of the nearest stored entry and raise the gains for 32 samples after a move |
| Yosys found a path 215 gates deep, through the band-step search, the filter's chained multiplies and adds, and the output average | The nearest-entry search was a chain of 12 comparisons on the code path, and e was multiplied by k and then by each gain | Scan the table one entry a cycle, register the gain products, add the proportional and integral terms in one multiply, and average the registered code (78 cells by `ltp -noff`) |
| ngspice hung at the start of the co-simulation | Ports wider than 32 bits | Split din and dout into two ports each, keeping the bit order |
| In a co-simulation at G = 0.44 (k = 161), e wandered between -3 and -7 for over 100 cycles while the fine code toggled between 125 and 126, and lock never set | The code was the rounded filter output, so it moved only after the proportional path had built about 3 steps of error, and the integrator took hundreds of cycles to remove the residue. The plant's G of 0.27 hid it | Dither the code by first-order error feedback of its dropped fraction |
| In the co-simulation the logic was clocked twice on some reference edges (two rising edges 5 ps apart) | adc_bridge with `in_low=0.3 in_high=0.4` passes through the unknown state, and Icarus takes 0 to x and x to 1 as two rising edges | Equal bridge thresholds (0.35 V) and a check of the strobe period in `make cosim-smoke` |
| In the model bench at fast on commit 380b673, the DCO gain 30% high gave 2.72 MHz and 1.61 dB. On made-up corner plants with two-code bins and a zero-lag word of 7 (the model in Python, not a bench), k times G ran 0.59 to 0.77 of nominal at fast with the gain 30% high and 0.79 to 1.10 at slow | The swing from D/2 above to 3D/2 below lock reached 48 G steps below it, past the TDC's zero-lag jump 13 steps below lock at G = 0.3 to 0.39. The fine steps returned to the same three phases in every group, so the error of a two-code bin never averaged | A lead-in of D + 6 codes, so the swing stays on the reference-leading side, a creep code after each group sized from the first two steps, and the band pulses centred by the band step in use (model bench cases and logic-bench case tdc_offset) |
| With the band pulses started near lock after the fine steps, the logic bench's tdc_offset case stored a band step of 68 codes at N = 22 where 60.5 is right | A band step of 60 codes against D = 32 moves the phase 10.6 steps down at G = 0.38, and with the one-code creep the pulses reached the TDC's dead zone | Leave the phase about half the expected pulse above lock, from the band step in use |
| With a creep code of 1 to 8 codes at every G, the phase climbed up to 9 steps over the fine steps at G = 0.39 in the model, and a band pulse saturated (N = 22). A creep code that pulled down at high G let the bottom of the swing cross the zero at 3 of 12 N | The divider period is the inverse of the frequency, so each cycle at c +/- D adds a fixed delay that drifts the phase up by up to 6 G^2 steps a group, and the held code's small error drifts it either way | No creep code from G = 0.25 up, where the drift alone moves the phase through a bin, and a lead-in of D + 6 |
| In the model bench at slow on the padded TDC (two-code bins of 19.8 ps), k G / G_nom reached 1.163 with the DCO gain 30% high, and seven of twelve N stored the same k | At G = 0.16 a one-code creep moved the phase about one and a half bins over the run, so the bin error did not average | A creep of 4 codes a group from G = 0.125 to 0.25 and 8 below, taken back by the rise before the band pulses |
| A normalisation run starting exactly 32 codes from a rail could step its code past the rail and wrap, once the held code dithered one code further | The test codes were c - D and c + D in 8 bits | Clamp them to the fine range |
| Locked at N = 20 with the DCO 10% faster over 4,000 cycles, lock dropped early in the ramp, the fine code ran to 0, the re-search's pre-lock ran out of its 1,024 cycles, N = 20 was marked failed and the sequencer held without lock | Band moves in tracking ran only while locked, and a failed re-search marked a valid entry failed at once | Move the band whenever e is in range and the code is within 32 codes of a rail, blank loss for 32 cycles after a move, relearn the step, and search once more before failing a valid entry (case drift_ramp) |
| With every release 23 steps late, all 10 search windows that started saturated and came into range were decided slow, against a fast DCO | A saturated first sample decided the bit as any other saturation | Leading saturated samples decide nothing (case late_release) |
| With only the first sample excluded, 1 of 11 such windows was still decided slow: five samples saturated, then two read 19, with the DCO 0.07% fast | The saturated second to fifth samples decided as the latest saturation | Count every saturated sample before the first one in range at its clipped value, in the drift test |
| After a band move in lock with the band step 16 codes long at G = 0.35, lock dropped 49 cycles after the move while the loop was removing the residual (peak abs(e) 20) | The wide rule (16 samples past 6) rearmed 32 cycles after the move, before the residual was gone | Count only samples past 20 or saturated until the lock window holds again, for at most 256 cycles (case move_residual) |
| When a re-search of a valid entry and its retry both failed, the DCO stayed on the last trial codes, 4 bands from the lock point in the failed-retry port case | Hold kept whatever codes pre-lock had reached | Load the last locked codes on giving up (case research_fail) |
| In the port test, k read 1024 with cal_fail and the band step 0 at every N, so tracking moves never ran, while the port still matched the RTL at every edge | The test's plant gave the TDC word for the codes of a rising edge one call early, but the divider edge that those codes place is captured a cycle later | Delay the word by one call, and check k, the band steps and the count of tracking moves in the test |
| With e multiplied by ki x k and kp x k alone (8 x 19 bits each, shared by both paths) and the raised gains as shifts after the products, the half-period path had 169 ps of setup slack at slow in the netlist of synth bench run synth-a, against 485 ps in the CI run's netlist (commit ea2853c). In flow run flowrun-a (commit d287ca2) setup repair could not clear it after the clock tree (-2.2 ps) or global routing (-35 ps), and the routed block kept 21.6 ps | The shifts and a second carry-propagate add sit behind the products on the half-period path. ABC maps with no delay target and treats that path as a full period. Ten other forms of the same sum (one adder tree, shifts on e before the products, Booth products, parallel sums for the raised and nominal gains, hierarchical synthesis, and others) gave -30 to 118 ps at synthesis | Keep the registered sums of the gain products, so one multiply by e and one add stay behind the error register, and cut the logic in the sequencer's table instead (flow run flowrun-d, commit f28fc90, 131.0 ps) |
| In the logic bench, abs(e) reached 3 about 10 cycles after lock set, after the first hop into N = 16, and relocks took up to 138 cycles | An entry kept the fine code of one edge, up to a code from the mean, and the integrator integrated the re-alignment's phase offset (first samples down to -29 steps on the model's plant), which moved it by about half a code. The integrator removes such an error with a time constant of about 64 cycles, after lock has set | Store the integrator with two fractional bits, load it at the middle of its quarter code, and keep it there for 32 samples while the proportional path pulls the phase in (hops and hops_random of the logic bench) |

## Limitations

- A preset fine code 3 codes off the lock code gives lock after 104 to 177 cycles, beyond 80 (cases gain_high_offset and gain_low_offset). With Kp x G_nom = 0.07 and Ki = Kp / 64, the integrator removes a frequency error with a time constant of about 64 cycles. In a sweep run by hand on the plants of the gain cases, from 3 codes below to 3 codes above the lock code, only 0 and one code below (and two below at G = 0.2) locked within 80 cycles. One code above took 142 cycles at G = 0.45 and 116 at G = 0.2. The gains are raised only on saturation, and a 10-step error does not saturate.
- Timing is closed on the asap7 cells by the OpenROAD flow (see Control logic through the OpenROAD flow, Results). The worst setup path at the slow Liberty is the half-period path noted above, from the falling-edge capture of the error through the multiply into the integrator, with 131 ps to spare in flow run flowrun-d. The async-reset flops each need a tie cell on their unused set pin, and with the two error multipliers they make the block about 14,700 cells, so routing dominates the flow's CPU.
- In preset tracking, band moves need a band step in PRESET_GAIN. With the default of 0 they are disabled.
- The band pulses of normalisation drift the phase by (step up - step down + 1) G a group, where step up and step down are the band steps to the bands either side. Where they differ by many codes (up to 32 at slow in the model bench), the pulses saturate and normalisation raises cal_fail, although k, measured before them, is right (model bench at slow, N = 13, 14 and 19, with this normalisation and with the one before it). The rise takes back the creep codes but not the swing's own drift, which reached 8 steps at G = 0.26 in the model at tt, so the band pulses can also start high enough to saturate (tt, N = 21, DCO gain 30% high, two-tap cases).
- An entry calibrated at band 0 or 63 gets no band step of its own. It uses the band step in use before, which is 0 for the first N of a start-up.
- A reference loss during start-up is not handled. The calibration of the N in progress continues on bad samples.
- The drift case peaks at abs(e) = 4, two steps inside the loss window, at a drift of 8% in 128 us. That rate is far faster than temperature or supply drift, but the margin is small.
- After a band move the lock flag stays set while the loop removes the residual, with abs(e) up to 20 for as long as 256 cycles. A step 50 codes off can reach abs(e) 55 inside the 32-cycle blank without dropping lock (move_short at G = 0.26).
- A relearned step more than a quarter from the step used is discarded even when it is right. In move_short the relearned step read 159 to 160 codes against a true 162, and the stored 112 stayed in use.
- A drift as fast as the drift_ramp case (10% in 16 us) holds e near -18 and drops lock on the way. Lock returns once the drift stops.
- A window whose leading samples saturate and whose phase then moves under one step a cycle can stay saturated for most of its 8 samples. The drift test still reads it right when the last sample is in range, but a window that ends saturated takes the direction of that saturation. Such windows only occur for the last fine bits, which pre-lock corrects.
- The plant has no DNL, noise or supply dependence, and its first-edge spread is at most 4 steps in the regression.
- The gain ranges were chosen from the roots of the sampled loop and runs of the Python port by hand. Only the logic bench's loop_ranges case runs the RTL at the ends of the ranges, for 400 cycles each in lock. In the Python port, with the DCO's fine gain 30% below its value at calibration, a hop with kp at 128 and ki at 16 did not relock within 2,000 cycles, where the reset values relocked.
