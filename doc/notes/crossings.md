# Crossings

The corners of CI move process, supply, temperature and the passive spread together. The slow corner is ss at
0.665 V with rscale and cscale 1.2, the fast corner ff at 0.735 V with 0.8, and the rows that ask for both
temperature ends run each corner at -40 and 125 C. The specification's ranges also allow crossings of these,
so each block's shortest bench was run once at each crossing below, outside CI, on the schematic. Every row and
every budget held at every crossing that was run.

| Crossing | Process | Supply (V) | Temp (C) | rscale, cscale | Blocks |
|---|---|---|---|---|---|
| slow-cold | ss | 0.665 | -40 | 1.2 | every block |
| fast-hot-low | ff | 0.665 | 125 | 0.8 | every block |
| slow-passives-low | ss | 0.665 | 125 | 0.8 | dco, bias, outbuf, divider-top |
| fast-passives-high | ff | 0.735 | -40 | 1.2 | dco, bias, outbuf |
| fast-passives-high-hot | ff | 0.735 | 125 | 1.2 | dco, bias, outbuf |

Note that slow-cold is the condition at which CI already runs the slow corner's -40 C rows, so it repeats them at
one seed. The new conditions are the low supply at the fast corner and the passive spread against the process.

The prescaler, the two counters and the TDC hold no resistor or capacitor that rscale or cscale scales (their
only capacitors are wire loads of cwire), so the passive crossings give them exactly the slow and fast corners
of CI and were not run for them. The passive crossings run at the slow and fast corners' own supply and
temperature. At the fast corner the DCO's fmax falls from cold to hot (6.940 to 6.774 GHz in the resized
design's table of the DCO notes), and rscale 1.2 lowers the ring current, so the hot end was run as well. At the
slow corner rscale and cscale 0.8 raise every frequency, so the row at risk is fmin, which is higher at 125 C
(1.937 against 1.767 GHz in that table), the corner's own temperature. The cold end was not run there.

## Running

| Command | Runs |
|---|---|
| `make crossings` | every block at its crossings, then the table |
| `make crossings-dco` | the DCO at its five crossings (about 22 CPU-minutes) |
| `make crossings-prescaler`, `-divider`, `-tdc`, `-bias`, `-outbuf` | one block at its crossings |
| `make crossings-divider-top` | the whole divider above the DCO's fmax, after `make crossings-divider` |
| `python3 checks/crossings.py dco fast-hot-low` | one block at one crossing |
| `make crossings-table` | the table of the last records |

Each run has its own folder, build/crossings/BLOCK-CROSSING/, and each block's record is written to
build/crossings/BLOCK.json with the commit it ran on. The table is written to build/crossings/table.md. A
block run exits non-zero on a miss, and the table fails when a block has no record.

The prescaler, divider, TDC and DCO benches run under signoff, for example

    signoff sim signoff/sustileclock.toml dco --corner fast --at vdd=0.665 --at temp=125 \
        --at rscale=0.8 --at cscale=0.8 --at mcruns=1 -j 1 --out build/crossings/dco-fast-hot-low

`--at` replaces the corner's supply, temperature and parameters. The run's header.spice then holds `.temp`,
`.param vdd`, `.param rscale` and `.param cscale` of the crossing, the bench gets them as SIGNOFF_TEMP,
SIGNOFF_VDD, SIGNOFF_RSCALE, SIGNOFF_CSCALE and SIGNOFF_MCRUNS, and `--corner` picks the model card (7nm_SS or
7nm_FF). This was checked in every run: the header holds the crossing's values, the decks' supply sources read
0.665 V at fast-hot-low, and each bench log opens with the crossing's temperature and one seed. The
environment of a running tdc bench under `--at rscale=0.8 --at cscale=0.8 --at mcruns=1` held SIGNOFF_RSCALE=0.8,
SIGNOFF_CSCALE=0.8 and SIGNOFF_MCRUNS=1.0. The DCO and bias
cells take rscale and cscale from the header. With `mcruns=1` every bench draws mismatch seed 1 only,
which is also the seed on which the dco, divider and tdc benches run their full sets of cases. The row verdicts
in the tables are signoff's own, taken from each run's spec/table.md.

The bias start-up and output buffer checks run outside signoff on nominal devices, because they draw no
mismatch. checks/crossings.py writes their corner header itself, in the form of checks/dco_corner.py, with the
crossing's supply, temperature and passives.

The search tries band 63, so the whole divider must divide at the DCO's highest frequency. The divider bench runs
its 6.9 GHz cases at the slow corner only, and the DCO reaches 7.27 GHz at fast-hot-low and 6.97 GHz at
slow-passives-low (seed 1). The output buffer check's nominal ring ran about 5% faster than seed 1 at the same
codes, so divider-top runs N = 12 and 23 at 8.0 and 7.7 GHz, 10% above those figures. It takes the seed 1
netlist and header of the divider's run at the same process and supply, with the crossing's temperature. If a
new DCO cell reaches higher, raise `TOP_INPUTS` in checks/crossings.py to match.

## Results

The tables below were written by `make crossings-table` (checks/crossings.py). Every figure is from the
schematic. The dco, prescaler, divider and tdc runs are from commit d14cf1e, and the others from 7a3d5fa. The
cells and benches are the same in both, since the commits between them change only checks/crossings.py. The
DCO is the resized cell of commit b9ae2b5. The whole set took 52.9 CPU-minutes. The output buffer check drives
the buffer from range 1 at fine 128 at every crossing, as it does at CI's corners.

Rows named as in the limits file (dco_fmin, tdc_span and so on) are the specification's rows, and dco_fine_range
and divider_powerup are the project's own rows of the configuration. The other limits are design budgets and the
checks' own criteria: the top band step of at most 4.5%, the modulus loop within two input periods (290 ps at
6.9 GHz), no failed TDC word, the output duty cycle of 45 to 55%, and a bias that starts, with the start-up node
off and `clk` running, after a supply ramp from 0 V.

### prescaler

Commit d14cf1e, schematic, mismatch seed 1.

| Figure | Limit | slow-cold | fast-hot-low |
|---|---|---|---|
| prescaler_div4 | at least 3.999, at most 4.001 | 4, met | 4, met |
| prescaler_div5 | at least 4.999, at most 5.001 | 5, met | 5, met |
| fmax_ghz | no limit | 18 | 24 |
| CPU (min) | | 0.81 | 0.93 |

### divider

Commit d14cf1e, schematic, mismatch seed 1.

| Figure | Limit | slow-cold | fast-hot-low |
|---|---|---|---|
| divider_ratio | at most 0.001 | 0, met | 0, met |
| divider_6g9 | at most 0.001 | 0, met | none, not run |
| divider_powerup | at most 0 | 0, met | 0, met |
| mc_settle_ps | at most 290 | 36.37, met | 29.3, met |
| realign_early_steps | no limit | -37 | -39 |
| realign_late_steps | no limit | 13 | 16 |
| realign_saturated | no limit | 0 | 0 |
| tdc_step_ps | no limit | 8.405 | 7.288 |
| CPU (min) | | 8.14 | 6.95 |

### tdc

Commit d14cf1e, schematic, mismatch seed 1.

| Figure | Limit | slow-cold | fast-hot-low |
|---|---|---|---|
| tdc_span | at least 150 | 276.05 ps, met | 251.53 ps, met |
| step_ps | no limit | 8.264 | 7.177 |
| step_max_ps | no limit | 9.6 | 8.492 |
| dnl_lsb | no limit | 0.155 | 0.184 |
| word_failures | at most 0 | 0, met | 0, met |
| CPU (min) | | 0.81 | 0.94 |

### dco

Commit d14cf1e, schematic, mismatch seed 1.

| Figure | Limit | slow-cold | fast-hot-low | slow-passives-low | fast-passives-high | fast-passives-high-hot |
|---|---|---|---|---|---|---|
| dco_fmin | at most 3 | 1.667 GHz, met | 2.7806 GHz, met | 2.365 GHz, met | 1.921 GHz, met | 1.9283 GHz, met |
| dco_fmax | at least 5.75 | 6.6518 GHz, met | 7.2698 GHz, met | 6.9742 GHz, met | 6.5182 GHz, met | 6.5354 GHz, met |
| band_overlap | at least 20 | 95.642 %, met | 362.18 %, met | 307.28 %, met | 168.04 %, met | 261.72 %, met |
| dco_fine_range | at least 1.5 | 1.868, met | 4.5449, met | 4.3491, met | 2.6717, met | 3.4958, met |
| top_step_pct | at most 4.5 | 3.3086, met | 1.9134, met | 2.384, met | 2.9612, met | 2.6557, met |
| kdco_mhz | no limit | 1.3922 | 2.2784 | 2.067 | 1.8276 | 2.165 |
| dnl_lsb | no limit | 0.06775 | 0.093255 | 0.17104 | 0.04437 | 0.040154 |
| power_mw | no limit | 1.6637 | 1.9421 | 1.5622 | 2.1544 | 2.1132 |
| range | no limit | 3 | 1 | 1 | 2 | 1 |
| CPU (min) | | 4.40 | 4.62 | 4.15 | 4.64 | 3.94 |

### divider-top

Commit 7a3d5fa, schematic, mismatch seed 1.

| Figure | Limit | fast-hot-low | slow-passives-low |
|---|---|---|---|
| ratio_err_top, N = 12 and 23 | at most 0.001 | 0 at 8 GHz, met | 0 at 7.7 GHz, met |
| mc_settle_top_ps | two input periods | 28.7 of 250, met | 39.9 of 260, met |
| CPU (min) | | 0.37 | 0.36 |

### bias

Commit 7a3d5fa, schematic, nominal devices.

| Figure | Limit | slow-cold | fast-hot-low | slow-passives-low | fast-passives-high | fast-passives-high-hot |
|---|---|---|---|---|---|---|
| start-up, 2 ns ramp (ibias, start-up node, clk) | starts | 0.086 V, 14 mV, 2.56 GHz, met | 0.087 V, 17 mV, 5.03 GHz, met | 0.068 V, 14 mV, 4.67 GHz, met | 0.194 V, 22 mV, 3.06 GHz, met | 0.139 V, 24 mV, 3.93 GHz, met |
| start-up, 20 ns ramp (ibias, start-up node, clk) | starts | 0.086 V, 14 mV, 2.56 GHz, met | 0.087 V, 17 mV, 5.02 GHz, met | 0.068 V, 14 mV, 4.66 GHz, met | 0.194 V, 22 mV, 3.06 GHz, met | 0.139 V, 24 mV, 3.92 GHz, met |
| CPU (min) | | 1.57 | 1.54 | 1.39 | 2.02 | 1.95 |

### outbuf

Commit 7a3d5fa, schematic, nominal devices.

| Figure | Limit | slow-cold | fast-hot-low | slow-passives-low | fast-passives-high | fast-passives-high-hot |
|---|---|---|---|---|---|---|
| duty_pct, band 63 | at least 45, at most 55 | 50.60 at 5.04 GHz, met | 50.82 at 7.38 GHz, met | 50.93 at 7.08 GHz, met | 50.76 at 5.39 GHz, met | 50.86 at 6.60 GHz, met |
| power_mw, band 63 | no limit | 0.166 | 0.287 | 0.242 | 0.239 | 0.323 |
| duty_pct, band 20 | at least 45, at most 55 | 51.92 at 1.74 GHz, met | 51.50 at 3.83 GHz, met | 51.43 at 3.38 GHz, met | 52.14 at 2.19 GHz, met | 51.58 at 2.77 GHz, met |
| power_mw, band 20 | no limit | 0.056 | 0.152 | 0.113 | 0.100 | 0.141 |
| CPU (min) | | 0.68 | 0.74 | 0.56 | 0.61 | 0.73 |

- divider_6g9 of the divider at fast-hot-low was not run, because the bench runs the 6.9 GHz cases at the slow corner only.
  divider-top covers that crossing at 8.0 GHz.

## Margins worth watching

- The DCO's fine range is smallest at slow-cold, 1.87 top steps against the floor of 1.5. That is the condition
  of CI's slow corner at -40 C.
- fmin is highest at fast-hot-low, 2.78 GHz against 3.0 GHz.
- The TDC's mean step is 8.26 ps at slow-cold, against 9.76 ps at CI's slow corner at 125 C (seed 1, in the
  run that checked the bench environment), so the crossings do not set the TDC's slow end.
- The divider's first sample after re-alignment stays out of saturation at both crossings run
  (`realign_saturated` 0), with the late end at +13 and +16 steps.

## Not run

- The prescaler, divider and TDC at the passive crossings, which equal CI's corners for them.
- Other mismatch seeds. Every bench ran seed 1 alone, and the bias and output buffer checks nominal devices.
- The slow corner's passive crossing at -40 C, for the reason given above.
- The model, loop and settling benches, and the DCO's noise, at any crossing.
