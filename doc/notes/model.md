# Loop model, dynamics and noise budget

The loop model is fitted, at each corner, to transistor runs of the blocks at that corner and then run in
two ways. A time-domain run (`model/pll.py`) clocks the bit-true port of the control logic
(`model/ctrl_port.py`) against the DCO, divider and TDC plant (`model/plant.py`), one reference cycle a
step. A linear run (`model/dynamics.py`) gives the closed-loop transfer functions from the same fit, and
`model/noise.py` passes the noise of each source through them. Every figure in this note comes from the
model, fitted to schematic runs. The jitter and phase noise figures are estimates from simulated
sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

## Loop dynamics

The loop is sampled at the reference rate. A fine code c moves the divider edge by G c TDC steps a cycle,
with G = KDCO / (f fref step). The filter output takes effect one cycle after its TDC sample, so

    L(z) = G F(z) z^-1 / (z - 1),   F(z) = Kp + Ki / (1 - z^-1).

The filter forms its gains as the logic does: Kp = kp k / 2^16 and Ki = ki k / 2^22 codes per TDC step,
with kp = ki = 64 after reset and k in Q3.8. Normalisation sets k = G_nom / G with G_nom = 287/1024, so
Kp G_nom = 0.070 and Ki = Kp / 64. Reference and TDC noise reach the output through L / (1 + L), DCO
noise through 1 / (1 + L), and an error on the fine code through G / (z - 1) / (1 + L).

The bandwidth row is the closed-loop -3 dB point of L / (1 + L), never the unity-gain crossover. Peaking
is the largest gain of L / (1 + L) below half the reference.

| Gain against G_nom | -3 dB bandwidth (MHz) | Peaking (dB) |
|---|---|---|
| 0.7 | 2.76 | 1.59 |
| 1.0 | 3.82 | 1.22 |
| 1.3 | 4.98 | 1.01 |
| 1.0, no loop delay | 3.53 | 1.16 |

`tests/test_dynamics.py` checks these against a first-order loop with a closed-form bandwidth and a slow
type-II loop that matches its continuous-time form.

## Fit at a corner

You run the model bench at one corner with `signoff sim signoff/sustileclock.toml model --corner tt`
(about 8 minutes on two cores and 14 CPU-minutes, with the TDC sweep). `benches/model_bench.py` measures the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` with the
threshold mismatch of seed 1 on every device, and builds `plant.Parameters` with `model/fit.py`.

| Parameter | Source |
|---|---|
| range, band table at fine 0 and 255 | DCO range choice and every band of the chosen range (`dco.full_sample`) |
| other ranges | the chosen range scaled by the range check frequencies, used only for the range choice |
| fine DAC weights | finger currents at band 63, fine 255 of the same run |
| fine bit weights | DCO frequencies at fine 0, 1, 2, 4 to 128 and 255 in the band that holds 5.75 GHz |
| TDC stage delays, sampling offset, settling | one TDC word at a 90 ps lag (`tdc.simulate`, `tdc.measure`); they set the chain's span and saturation |
| TDC sign flip, zero-lag words, bin near lock | the word against lag at seed 1, one point a tap over six taps around zero lag and six around the lock lag that the 90 ps word implies (`tdc.window_lags`, `tdc.sweep`, `tdc.transfer`) |
| re-alignment delay | centre of the divider's release window from the divider bench: 57.1 ps at tt, 68.2 ps at slow, 49.5 ps at fast |
| gain ratio at each lock code | DCO frequencies at fine -32, -16, +16 and +32 codes from the lock code |

The divider's re-alignment delay is taken from the divider bench's recorded transistor runs rather than
measured again, because that bench costs 6 to 9 CPU-minutes a corner and the model bench must stay near 8.
The plant's DCO is linear in the DAC level between fine 0 and 255. The real DCO bends over the fine range,
so the gain that normalisation measures (over its swing of 32 codes either way) and the small-signal gain
at the lock code differ. The bench measures both at the lock code that the model's start-up stores for
every N, and the bandwidth of each N uses the plant's gain there times their ratio, with the k that the
model's start-up stored.

### TDC transfer

The plant's TDC follows the measured transfer rather than 40 equal stages. The sweep gives the lag at which
the sign turns to reference-leading, the zero-lag word on each side of it, the mean bin in the lock window
and its code step, and the code edges. The plant keeps the edge nearest lock on the reference-leading
side and steps the word from it in bins of that width and code step, so a TDC whose bins take two taps
reads odd or even codes only, as the transistors do. A bin of a mixed code step (1.33 codes in one run
at fast on an earlier state of the padded TDC) is taken at the nearest whole step with the same slope.
The word never reads fewer ones than the zero-lag word of its side, which gives the dead zone around zero
lag, and it saturates where the leading edge leaves the chain of measured stage delays. G, and with it every bandwidth, uses the lag per
code near lock, not the mean stage delay.

The sweep costs about 5 CPU-minutes a corner, run beside the DCO table. One point a tap places each code
edge within half a tap, which is what the model needs. The tdc bench measures the same windows at half a
tap for its rows.

The divider's release is modelled as the first divider edge `realign_delay_s` after the reference edge,
give or take half a DCO period, where the divider bench found the centre of its window. The model does
not move it with the TDC's lock lag. With the padded TDC, lock sits at about 98, 124 and 174 ps of reference
lead at fast, tt and slow, 8.8, 11.0 and 10.7 TDC steps behind the release, so every start and hop begins
that far short of lock until the divider's window is centred again and `REALIGN_DELAY_S` in
`model/fit.py` follows it.

### Normalisation cases

After the start-ups with the measured TDC, the bench runs start-up again with two-tap bins (two codes
each, the measured step near lock) and a zero-lag word of 5, 6 and 7 ones on both sides, the sign flipping
where the word falls to it, at DCO gains of 0.7, 1.0 and 1.3. That is the TDC as first built, with lock 13
to 15 steps above the dead zone. For every N it takes k times the plant's G at the stored code over
G_nom and prints the worst as `norm_kg_min`, `norm_kg_max` and `norm_kg_error_pct`, with the N left
invalid (`norm_invalid_n`) and those whose normalisation ended with its fail flag (`norm_failed_n`).
`kg_error_pct` is the same figure for the measured TDC at the three gains. k must be within 15%
(sustileclock architecture, Revisions after the margins). `tests/test_model_bench.py` runs the same cases
on corner-like plants in CI (G about 0.30 at fast and 0.10 at slow, two-tap bins, zero-lag words 5 and 7,
gains 0.7 and 1.3). At slow with the gain 0.7, k needs about 4 and meets its clamp, so those two cases are
strict expected failures.

### Fine characteristic

The finger currents show what the DAC's own cells carry but not how the fine port reaches them, so a
wiring slip at the port would leave them unchanged. The bench therefore also measures the DCO at fine 0,
each single-bit code and fine 255 in the band of N = 23, and takes each bit's weight as its frequency step
over the band's span, in LSB of 255 to the span. While every measured bit is within 2 LSB plus 25% of the
weight that the fingers give, the plant keeps the finger levels, with their unit mismatch. Otherwise the
plant runs on the measured bits superposed at every code, and `fine_bits_measured` is 1.

The plant then follows what the transistors do, and the figures say how the loop copes. A start-up that
never locks counts as its whole run (24 us). A table entry with no lock code, a measured gain ratio of 0
or below, or fitted code steps within 16 codes of the lock code that fall or exceed four times their mean
give no linear loop. Such an entry has no tracking, so its bandwidth counts as 0 MHz and it adds no
peaking. A hop or recovery that never settles counts as its whole window, as before. A failed ngspice
run, a missing file or a garbled measurement still stops the bench.

## Noise budget

The DCO's own noise is measured by `benches/dco_noise.py` at the lock code of N = 23.

- Impulse sensitivity: 30 triangular charge kicks of 2 fC, 4 ps wide, ten on each ring node, in one
  transient. The kicks are spaced 4 + 1/30 periods apart, so the phase walks over the whole cycle. Around
  each kick, one period and two offsets are fitted to the third node's rising edges, leaving out 1.5
  periods after the kick, and the jump between the offsets is the kick's time shift.
- Device noise: a free-running transient keeps every node over one cycle. At 12 points of that cycle,
  the ring nodes and the ring supply are held by sources at their values, every other node starts from a
  nodeset at its value, and `.noise` (default solver, no KLU) gives the sum of the three ring node
  currents from 100 kHz to 10 GHz, split by device. Each device is assigned to the node that it drives
  (its stage, its bank switch and bleed, and the restorer for the third node), and the flicker of each
  stage's two devices is kept apart. At the first point a second `.noise` gives the current into the ring
  supply, split into bias, header and fine-DAC devices.

Newton from the nodesets does not converge at every bias point. A 10 GOhm shunt on every node lets
source stepping reach the operating point there, at about 15 CPU-seconds a point, so each point takes
one analysis of the ring and the operating point is found once.

Ring noise is formed from the ISF h (s/C) of each node: the white part is the cycle mean of h^2 S over
(2 pi f)^2, with S the node's noise at 1 GHz less its flicker, and the flicker of each device is the
square of the cycle mean of h sqrt(S_flicker(f)) over (2 pi f)^2. The header, bias and fine-DAC devices
are grouped by name, and their current noise into the ring supply reaches the frequency through
KDCO / I_LSB, with I_LSB the finger current per code at the held supply.

The loop adds two quantisation sources. The fine code's rounding error of 1/12 code^2 a cycle is shaped
by the filter's first-order error-feedback dither. The TDC's bin^2 / 12 passes the low-pass transfer, with
the bin near lock as the plant has it (two steps wide where the bins take two codes).

## Results

In the CI run on commit f2d5885, with the resized DCO and the hand-written TDC, the model bench gave these
figures, fitted to each corner's schematic runs:

| Figure | tt | slow | fast | Specification |
|---|---|---|---|---|
| bw_mhz, worst N | 3.75 | 4.26 | 3.13 | 2 to 6 |
| peaking_db, worst N | 1.24 | 1.20 | 1.43 | at most 2 |
| jitter_ps at 5.75 GHz, estimate | 1.23 | 1.52 | 1.09 | at most 5, stretch 3.5 |
| relock_us | 0.264 | 0.256 | 0.308 | at most 3 |
| recover_us | 0.688 | 0.652 | 0.696 | at most 3 |
| startup_us | 17.2 | 17.2 | 17.8 | stretch 20 |
| cpu_min | 5.18 | 5.96 | 6.59 | |

The table below is the fuller record from `signoff sim signoff/sustileclock.toml model --corner CORNER`
on commit 1d225b4, before the DCO and the TDC changed, with the model fitted to that corner's runs.

| Figure | tt | slow | fast | Specification |
|---|---|---|---|---|
| range chosen | 3 | 3 | 2 | |
| TDC step (ps), sampling offset (ps) | 7.13, 60.3 | 9.48, 85.2 | 5.53, 52.9 | |
| k stored at N = 12 and 23 | 1.95, 1.99 | 2.66, 3.15 | 1.18, 1.21 | |
| KDCO at the lock codes (MHz) | 0.79 to 1.44 | 0.76 to 1.22 | 0.97 to 1.90 | |
| worst DNL near a lock code (LSB) | 0.04 | 0.12 | 0.02 | |
| bw_mhz, worst N | 3.80 | 4.21 | 3.75 | 2 to 6 |
| bandwidth over N (MHz) | 3.80 to 4.04 | 3.86 to 4.21 | 3.75 to 3.94 | |
| peaking_db, worst N | 1.23 | 1.22 | 1.24 | at most 2 |
| fine 32 of the N = 23 band (MHz, dB) | 4.00, 1.18 | 3.98, 1.19 | 3.93, 1.20 | |
| fine 223 of the N = 23 band (MHz, dB) | 3.93, 1.20 | 3.85, 1.22 | 3.89, 1.21 | |
| DCO gain 0.7 before normalisation (MHz, dB) | 3.82, 1.23 | N = 23 invalid; others 3.78, 1.24 | 3.67, 1.26 | |
| DCO gain 1.3 before normalisation (MHz, dB) | 3.86, 1.21 | 4.17, 1.20 | 3.84, 1.22 | |
| DCO L(1 MHz) free-running (dBc/Hz) | -89.8 | -89.0 | -90.8 | |
| jitter_ps at 5.75 GHz, estimate | 1.05 | 1.21 | 0.95 | at most 5, stretch 3.5 |
| relock_us, worst of 132 changes of N | 0.296 | 0.284 | 0.304 | at most 3 |
| relock, 12 to 23 (us) | 0.168 | 0.216 | 0.236 | |
| recover_us, worst of 4 losses | 0.712 | 0.708 | 0.684 | at most 3 |
| startup_us | 16.9 | 17.6 | 17.5 | stretch 20 |
| cpu_min | 6.82 | 6.35 | 8.16 | |

The jitter budget by source at 5.75 GHz (ps rms over 100 kHz to 100 MHz, an estimate):

| Source | tt | slow | fast |
|---|---|---|---|
| ring, white | 0.77 | 0.90 | 0.68 |
| ring, flicker | 0.26 | 0.26 | 0.24 |
| bias | 0.26 | 0.26 | 0.28 |
| header | 0.27 | 0.32 | 0.23 |
| fine DAC | 0.09 | 0.09 | 0.06 |
| fine code quantisation | 0.27 | 0.23 | 0.36 |
| TDC quantisation | 0.46 | 0.60 | 0.35 |
| total | 1.05 | 1.21 | 0.95 |

The gain ratios come from frequency windows of 1.25 periods, whose scatter is about 0.03% of f, so a
bandwidth moves by a few percent between runs of the same corner (3.82 and 4.14 MHz for the worst N at
tt on two commits whose local runs differ only in their window order).

The rail rows use the gain ratio measured at fine 32 and 223 of the N = 23 band with the k of N = 23.
The gain rows start the model with the fine DAC's span at 0.7 and 1.3 times its measured value, so the
normalisation in the port of the logic sees the error, and report the worst N of the table it stores.

Relock is timed from the register write that requests a new N to the cycle after which the lock flag
stays set and abs(e) stays within 2 steps for the rest of a 4 us window, for each of the 132 changes of
N in one run from a fixed seed. Each re-alignment draws the divider's start phase at random. Recovery is
timed the same way from the return of the reference after a 2 us loss, at N = 23, 12, 17 and 20, each
loss starting 0 to 49 cycles into its slot by a fixed seed. A hop or recovery that never settles in its
window counts as the whole window. Start-up is the time from the start request to the lock flag at
N = 23, with the band search and normalisation of every N.

### TDC transfer and normalisation off the zero

The runs below are `signoff sim signoff/sustileclock.toml model --corner CORNER --out build/norm/RUN` on
the work tree after commit 380b673, not committed. The first column is that commit as it stands (the
TDC before its pad, the plant's TDC from tap delays, normalisation from -D/2). The others have the padded
TDC of `cells/tdc.sp` as it stood in the work tree during the runs, the plant's TDC fitted from the
sweep, and the normalisation that keeps its swing off the zero (`doc/notes/ctrl.md`, normalise). Every
figure is from the model fitted to that corner's schematic runs at seed 1.

| Figure | fast, 380b673 (base-fast) | fast (model-fast) | slow (model-slow) | tt (model-tt) |
|---|---|---|---|---|
| TDC sign flip (ps) | not measured | -2.8 | +5.0 | +3.6 |
| zero-lag words, div and ref leading | not measured | 3, 2 | 2, 2 | 2, 2 |
| bin near lock (ps, codes) | 5.61 a tap (tap delays) | 11.08, 2 | 19.83, 2 | 12.16, 2 |
| missing codes in the windows | not measured | -2, 0, 2 | -23, -16, -2, 0, 2 | -2, 0, 2, 4 |
| lock lag, steps short of it at release | not measured | 98.3 ps, 8.8 | 174.3 ps, 10.7 | 124.0 ps, 11.0 |
| kg_error_pct, measured TDC, gains 0.7 to 1.3 | not measured | 5.8 | 12.0 | 6.3 |
| norm_kg_min to norm_kg_max, two-tap cases | not measured | 0.964 to 1.069 | 0.972 to 1.120 | 0.969 to 1.070 |
| norm_failed_n (of 108 normalisations) | not measured | 0 | 12 | 3 |
| gain_high_bw_mhz, gain_high_peaking_db | 2.72, 1.61 | 3.78, 1.24 | 4.15, 1.21 | 3.89, 1.21 |
| gain_low_bw_mhz, gain_low_peaking_db | 3.66, 1.27 | 3.68, 1.26 | 3.62, 1.28 | 3.73, 1.25 |
| bw_mhz, peaking_db | 3.67, 1.26 | 3.74, 1.24 | 3.76, 1.24 | 3.78, 1.23 |
| jitter_ps, estimate | 1.12 | 1.27 | 1.88 | 1.38 |
| startup_us | 17.7 | 19.2 | 19.2 | 19.0 |
| relock_us, recover_us | 0.288, 0.688 | 0.308, 0.724 | 0.280, 0.768 | 0.304, 0.852 |
| cpu_min | 8.36 | 13.57 | 14.56 | 14.03 |

The TDC's sweep adds about 5 CPU-minutes a corner. The jitter rises because the TDC's quantisation now
uses the bin of two steps. Start-up takes about 1.5 us longer: eight cycles more of normalisation at each
of the twelve N make 0.38 us of it, and the release 9 to 11 steps short of the padded TDC's lock point
makes pre-lock longer.

The 12 failed normalisations at slow are band pulses that saturate, at N = 13, 14 and 19, in every case
including the measured TDC, and the 3 at tt are N = 21 with the DCO gain 30% high in the two-tap cases.
k is right there, since the fine steps come first. At tt the fine steps' own drift (tops from 7 to 15
over the run, G = 0.26 and no creep code) is not taken back by the rise, so the band pulses start 9
steps above lock and climb into saturation. The band steps of the
measured bank differ between neighbours by up to 32 codes at slow (N = 19: 75.8 codes up, 107.7 down),
so each band group moves the phase by that difference times G, and the one-code creep cannot hold it.
The normalisation of commit 380b673 fails at the same N on the same fitted plant (run in Python, not on
the bench).

### Planted fault

With `tests/faults/dco_fine_reversed.patch` applied to a copy of the branch (commit 9ef2d19 at tt,
dc14d57 at slow and fast, with the same bench and fit), the fine bits read in reverse at every corner,
so the plant runs on the measured bits. No N locks within the start-up run, and every change of N and
every loss stays out of lock for its whole window. The bandwidth row is the one that the fault entry
names, because its no-loop rule holds even where a start-up would lock on the erratic steps.

| Figure | tt | slow | fast | Clean, tt |
|---|---|---|---|---|
| bit weights, bit 0 to 7 (LSB) | 62.6 33.2 18.0 9.3 5.9 4.1 2.5 126.4 | 59.7 35.2 19.1 9.6 6.2 4.6 3.9 125.1 | 62.8 32.6 16.9 9.0 3.1 2.1 1.3 128.7 | 1.7 2.5 6.2 9.0 18.6 32.7 65.9 130.0 |
| bw_mhz | 0 | 0 | 0 | 3.75 |
| relock_us | 4 | 4 | 4 | 0.264 |
| recover_us | 4 | 4 | 4 | 0.688 |
| startup_us | 24 | 24 | 24 | 17.2 |
| cpu_min | 2.89 | 3.26 | 4.35 | 6.17 |

Peaking and jitter are not given with the fault, because no N has a loop. The clean column is the same
design without the patch (commit 200f3f6, whose fit keeps the finger levels at tt as the later one
does), with 1.24 dB of peaking and 1.23 ps of jitter. The bench of main at commit c6845ea, before the
fine-bit fit, gives the same figures to the last printed digit at tt, in 5.67 CPU-minutes.

![Phase noise by source](../phase_noise.png)

You draw the plot with `python doc/phase_noise.py build/signoff/RUN`, which reads the model bench's
`model_fit.json` of a run at tt and writes on the plot which run it read.

## Design failures

**Operating point at a bias point.** The first noise deck held the ring nodes and gave no other help; its
operating point did not converge in 108 CPU-seconds. With every node of the transient as a nodeset it
converged at most points, but at 2 of 12 points of the N = 23 code at tt Newton ended in NaN and each
deck spent 2 CPU-minutes in gmin and source stepping before it failed. The fix was a 10 GOhm shunt on
every node, with which source stepping converges, and a single ring analysis per point (the sum of the
three node currents, split by device), so that each point finds its operating point once.

**First window after a band switch.** At slow, the local run read fine 0 of band 63 at 5570 MHz and
fine 16 at 5560 MHz, because fine 0 was the first window after the switch from band 61. The gain ratio
at the low rail came out at 1.59 and its bandwidth at 6.4 MHz. Each band of the local run now opens with
a settling window of its first code.

**G from the stage delays.** Once the plant's word stepped in measured bins, G still came from the mean
stage delay, which differs from the lag per code that the plant quantises by, and k times G read 2 to 4%
high on made-up plants with one-code bins. G now uses the lag per code near lock
(`Parameters.tdc_step_s`).

**A planted fault that stopped the bench.** With the fine pins reversed (the planted fault
`dco_fine_reversed`), no normalisation case left a valid entry, and the bench stopped with an error at
tt and one other corner, so the bandwidth row, which the fault is meant to fail, gave no value there and
the fault counted as not caught (CI run on 9da870d). The cases now always give the counts of invalid and
failed N, and give k only where some case left an entry; the bandwidth is judged as before.

## Known weaknesses

- The ISF has ten points a node and the device noise twelve bias points a cycle; both are interpolated
  linearly around the cycle.
- The kit's ring and its noise are simulated at one code (the N = 23 lock code) and one mismatch seed.
- The fine DAC's DNL enters the plant from finger currents unless the measured bits disagree with them.
  Measured bits are superposed, so a DAC whose levels are not a sum of bit weights is matched only at
  the single-bit codes.
- The re-alignment delay is the divider bench's figure, not a run of this bench, and it has not followed
  the padded TDC's lock lag.
- The TDC's transfer is measured at seed 1 and the corner's temperature only, one point a tap, and the
  plant takes one bin width and code step for the whole reference-leading side.
- The unmeasured ranges are scaled copies of the chosen one.
- At slow, N = 23 locks at fine 173 of band 63, the fastest band. With the fine DAC's span 30% below its
  measured value, band 63 reaches 5.75 GHz only near fine 248, inside the 32-code margin of the rail, and
  normalisation there would need k = 4.5, past the clamp of 4, so start-up marks N = 23 invalid
  (`gain_low_locked` is 0). The top of the slow corner has no room for that gain error.
