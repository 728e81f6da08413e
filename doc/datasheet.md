# sustileclock datasheet

sustileclock is an integer-N all-digital PLL that gives one compute tile of a many-core accelerator its own
clock. From a 250 MHz reference it makes 3.0 to 5.75 GHz in 250 MHz steps (N = 12 to 23), so that voltage
and frequency scaling can hop a tile between operating points while the others run on. A flash TDC
compares the reference with the divided DCO clock, and control logic clocked by the reference turns its
word into the range, band and fine codes of a three-stage ring DCO. The logic calibrates a band, a fine
level and a loop-gain factor for every N at start-up, so a hop loads its entry and relocks without a search.

The IP is built on the ASAP7 FinFET models at 0.7 V, 5% either way, from -40 to 125 C. The analog blocks are
hand-written SPICE, simulated as schematics with junction areas (nfin times fin_area = 4.4e-16 m2 for
asej and adej, and nfin times fin_perimeter = 54 nm for psej and pdej, on every own device and kit cell;
set both parameters when you simulate the netlists) and an estimated wire load on every local net, since
nothing analog is drawn. The control logic is synthesisable SystemVerilog, taken through the
stock OpenROAD flow to a routed block. This revision is not released: the rows and parts still open stand
in `signoff/pending`, and the last section of this sheet sums them up.

| Property | Figure | From |
|---|---|---|
| Output | 3.0 to 5.75 GHz in 250 MHz steps (N = 12 to 23) from a 250 MHz reference, into 30 fF | |
| DCO span, worst over corners, both temperature ends and 8 seeds | 2.76 GHz or less to 6.61 GHz or more | schematic |
| Closed-loop bandwidth and peaking, every N and corner | 3.80 to 4.14 MHz, 1.23 dB at most | model |
| Relock after any change of N | 0.30 us at most | model |
| Relock after the reference returns | 0.72 us at most | model |
| Start-up calibration of all 12 N | 18.0 us at most | model |
| Integrated jitter, 100 kHz to 100 MHz, 5.75 GHz | 1.59 ps rms at the worst corner (estimate) | model |
| Reference spur | -54.8 dBc at the worst corner | schematic |
| Power of the whole IP at 5.75 GHz, tt | 4.06 mW, of which 2.08 mW analog, 0.5 uW in the port drivers and reference buffers and 1.98 mW logic (vectorless estimate) | schematic, routed logic |
| Control logic | 14,739 cells, 1,750 um2 of cells in a 4,187 um2 block, 131 ps setup and 17 ps hold slack | routed logic |
| Supply and temperature | 0.7 V, 5% either way, -40 to 125 C, on a quiet supply (see the open items) | |

Every figure is from the run named under Performance.

```
 ref 250 MHz ─────────────►┌─────┐ q[39:0], sign ┌────────────────┐ range[1:0] ┌──────────┐  ┌────────┐
                           │ tdc │──────────────►│ ctrl (SV, ref) │ band[5:0]  │   dco    │─►│ outbuf │─► tile clock, 30 fF
              ┌───────────►└─────┘◄─── sync ─────│ PI, search,    │ fine[7:0]  │ 3 stages │  └────────┘
              │ div                              │ normalise, lock│───────────►│ bank,DAC │
  ┌──────────┐ ┌──────────┐  ┌─────────────┐     │ seq, regs      │            └────┬─────┘
  │ pcounter │◄│ swallow  │◄─│ prescaler45 │◄────┼── P[2:0] S[1:0]│     ibias ▲      │ clk (full swing)
  └──────────┘ └──────────┘mc└─────────────┘◄────┼── sync         │ ┌────────┐│      │
                                   ▲             └────────────────┘ │dco_bias│┘      │
                                   └───────────────────────────────────────────────┘
```

## Pins

The analog top is `cells/top/sustileclock.sp` and the logic is `rtl/sustileclock_ctrl.sv`. You connect the
reference, the supplies, the tile clock and the register port. The other signals run between the two
halves; in the benches kit inverters drive the analog ports, as the logic's output cells would.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| ref (clk_ref) | in | | 250 MHz reference, also the logic's clock |
| rst_n | in | asynchronous | logic reset, active low |
| out | out | DCO | tile clock into 30 fF |
| vdd, vss | supply | | 0.7 V, 5% either way |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | reference | APB-style register port |
| prdata[31:0], pready, pslverr | out | reference | read data, always ready, refused access |
| lock | out | reference | lock flag, cleared without the reference when it is lost |
| range[1:0], band[5:0], fine[7:0] | logic to DCO | reference | DCO codes; up is faster; fine has one cycle of loop delay |
| p[2:0], s[1:0] | logic to divider | reference, falling edge | N = 4P + S |
| sync | logic to divider and TDC | reference | holds the divider and clears the phase detector |
| q[39:0], sign | TDC to logic | div | thermometer word and which edge led |
| div | divider to logic and TDC | DCO | divided clock, near the reference edge in lock |

## Registers

Addresses are byte offsets, and a write takes effect on the rising edge that ends its access phase.

| Address | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CONTROL | rw | [1:0] mode; writing starts it: 0 idle, 1 start-up, 2 preset tracking, 3 manual |
| 0x04 | N_REQUEST | rw | [4:0] requested N, 12 to 23; anything else is refused with pslverr and STATUS[11] |
| 0x08 | PRESET | rw | [1:0] range, [13:8] band, [23:16] fine, for preset tracking and manual mode |
| 0x0C | PRESET_GAIN | rw | [10:0] k in Q3.8, [23:16] band step in fine codes |
| 0x10 | LOOP | rw | [7:0] kp in Q0.8 (64), [15:8] ki in Q0.14 (64), [21:16] target (20); a write with a field out of its range is refused with pslverr and STATUS[11] |
| 0x14 | STATUS | ro, w1c | [3:0] state, [8] lock, [9] loss of lock, [10] cal_fail, [11] refused write, [12] reference lost, [20:16] N of the last cal_fail, [28:24] active N |
| 0x18 | CODES | ro | range, band and fine as driven now |
| 0x1C | GAIN | ro | k and band step in use |
| 0x20 | TABLE_INDEX | rw | [3:0] entry, 0 for N = 12 to 11 for N = 23; anything else is refused with pslverr and STATUS[11] |
| 0x24 | TABLE_CODES | ro | band, fine, quarter codes, failed and valid flags of the selected entry |
| 0x28 | TABLE_GAIN | ro | k and band step of the selected entry |
| 0x2C | TABLE_STATUS | ro | [11:0] valid entries, [27:16] failed entries |

The field layouts, reset values, the ranges of the loop register and the state codes are in the design
notes of the control logic (section Registers).

## Operation

After reset the logic holds `sync` high, so the divider reaches its known state from any power-up state.
To start the PLL, write N_REQUEST and then 1 to CONTROL. The sequencer waits 128 reference cycles for the
bias, picks the coarse range once, and then searches, pre-locks and normalises every N from 12 to 23,
storing the band, the fine level, the loop-gain factor k and the band step of each. It ends in lock at the
requested N. An N that cannot be calibrated is marked failed with cal_fail and its number, and the sweep
goes on.

To hop, write a new N to N_REQUEST while the loop tracks. The logic loads the stored entry, re-aligns the
divider and closes the loop; it searches again only if the TDC stays saturated with the fine code at a
rail. Lock is flagged after 32 cycles with the error within 2 TDC steps. In tracking the band moves by one
step whenever the fine code comes within 32 codes of a rail, so slow drift of temperature or supply is
followed without a search.

When the reference stops, the watchdog on the divided clock clears `lock` within about 40 ns (38.1 ns in
the ctrl bench) and
the DCO holds its last codes, so the tile keeps a clock near its frequency. When the reference returns, the
logic re-aligns and relocks from the held codes.

Preset tracking (CONTROL = 2) closes the loop from the codes and k in PRESET and PRESET_GAIN with no
search, and manual mode (3) drives the preset codes open loop.

## Performance

Every row of the specification, and the project's own rows, with the worst figure over corners,
temperature ends and mismatch seeds, as signoff judged them in the run named below. "schematic" figures come
from transistor schematics with junction areas and wire loads, "schematic-fitted model" from the loop run
whose DCO and divider are behavioural models fitted to that corner's schematic runs, "model" from the loop
model fitted to the corner's block runs, "routed logic" from the OpenROAD flow's routed block with its
extracted parasitics, "synthesised logic" from the flow's synthesised netlist with ideal clocks and no
wires, and "RTL" from the logic in Icarus. The jitter is an estimate from simulated
sensitivities and device noise passed through the loop, not from a noisy transient. The Status column is
signoff's own wording, which names the netlists that a bench was given; the From column says what made the
figure.

<!-- generated rows: begin -->
Generated by doc/datasheet.py from the clean-clone run of .ci/run on commit ebcf308.

| Row | Limit | Figure | Where | Status | Run | From |
|---|---|---|---|---|---|---|
| lock_tt | at most 2 | 2 | tt | met on the schematic | `settle`, whole loop on transistors at N = 12 | schematic |
| lock_tt_flag | at least 1 | 1 | tt | met on the schematic | `settle`, whole loop on transistors at N = 12 | schematic |
| agreement_tt | at most 20 | 18.2 % | tt | met on the schematic | `settle`, whole loop on transistors at N = 12, against the model on the same step | schematic and model |
| lock_settle | at most 2 | 2 | slow | met on the schematic | `loop`, settling run, behavioural DCO and divider fitted at the corner | schematic-fitted model |
| lock_settle_flag | at least 1 | 1 | tt | met on the schematic | `loop`, settling run, behavioural DCO and divider fitted at the corner | schematic-fitted model |
| lock_count | at most 0 | 0 | tt | met on the schematic | `loop`, ten reference cycles on transistors at N = 23 | schematic |
| lock_sign | at least 1 | 1 | tt | met on the schematic | `loop`, ten reference cycles on transistors at N = 23 | schematic |
| agreement_cycles | at most 20 | 12.5 % | slow | met on the schematic | `loop`, ten reference cycles on transistors at N = 23, against the model | schematic and model |
| ref_spur | at most -30 | -54.83 dBc | slow | met on the schematic | `loop`, ten reference cycles on transistors at N = 23 | schematic |
| power | at most 32 | 4.058 mW | tt | met on the schematic | `loop`, ten reference cycles on transistors at N = 23, with the logic's recorded flow estimate | schematic and routed logic |
| power_stretch (stretch) | at most 16 | 4.058 mW | tt | met on the schematic (stretch) | `loop`, ten reference cycles on transistors at N = 23, with the logic's recorded flow estimate | schematic and routed logic |
| setup_slack | at least 0 | 0.13098 ns | tt | met | `flow`, control logic through the OpenROAD flow | routed logic |
| hold_slack | at least 0 | 0.01718 ns | tt | met | `flow`, control logic through the OpenROAD flow | routed logic |
| route_violations | at most 0 | 0 | tt | met | `flow`, control logic through the OpenROAD flow | routed logic |
| dco_fmin | at most 3 | 2.7612 GHz | fast temp=-40 | met on the schematic | `dco`, DCO with bias and output buffer, 8 seeds | schematic |
| dco_fmax | at least 5.75 | 6.6092 GHz | slow temp=-40 | met on the schematic | `dco`, DCO with bias and output buffer, 8 seeds | schematic |
| band_overlap | at least 20 | 87.665 % | slow temp=-40 | met on the schematic | `dco`, DCO with bias and output buffer, 8 seeds | schematic |
| divider_ratio | at most 0.001 | 0 | tt temp=-40 | met on the schematic | `divider`, whole divider, every N, 8 seeds | schematic |
| divider_6g9 | at most 0.001 | 0 | slow temp=-40 | met on the schematic | `divider`, whole divider, every N, 8 seeds | schematic |
| bandwidth | at least 2, at most 6 | 3.8016 MHz | tt | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| peaking | at most 2 | 1.2295 dB | tt | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| relock | at most 3 | 0.296 us | tt | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| recovery | at most 3 | 0.724 us | tt | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| jitter | at most 5 | 1.5888 ps | slow | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| jitter_stretch (stretch) | at most 3.5 | 1.5888 ps | slow | met on the schematic (stretch) | `model`, loop model fitted to the corner's block runs | model |
| startup (stretch) | at most 20 | 17.988 us | slow | met on the schematic (stretch) | `model`, loop model fitted to the corner's block runs | model |
| tdc_span | at least 150 | 198.64 ps | fast temp=-40 | met on the schematic | `tdc`, TDC with drivers and loads, 8 seeds | schematic |
| prescaler_div4 | at least 3.999, at most 4.001 | 4 | slow temp=-40 | met on the schematic | `prescaler`, prescaler at 6.9 GHz, 8 seeds | schematic |
| prescaler_div5 | at least 4.999, at most 5.001 | 5 | slow temp=-40 | met on the schematic | `prescaler`, prescaler at 6.9 GHz, 8 seeds | schematic |
| logic_bench | at most 0 | 0 | tt | met | `logic`, control logic in Icarus around the model's plant | RTL |
| logic_cases | at least 6 | 17 | tt | met | `logic`, control logic in Icarus around the model's plant | RTL |
| reset_x | at most 0 | 0 | tt | met | `reset`, reset test in Icarus | RTL |
| synth_setup_slack | at least 0 | 0.1455 ns | tt | met | `synth`, control logic through the flow's synthesis, ideal clocks and no wires | synthesised logic |
| logic_power_record | at most 2 | 0.001 % | tt | met | `flow`, control logic through the OpenROAD flow | routed logic |
| range_hold_fmax | at least 5.75 | 4.8744 GHz | fast | missed on the schematic | `range_hold`, DCO at the box's four corners, 8 seeds | schematic |
| range_hold_fmin | at most 3 | 4.0052 GHz | fast | missed on the schematic | `range_hold`, DCO at the box's four corners, 8 seeds | schematic |
| tdc_missing_codes | at most 0 | 0 | tt temp=-40 | met on the schematic | `tdc`, TDC with drivers and loads, 8 seeds | schematic |
| tdc_widest_bin | at most 1.5 | 1.52 | slow temp=-40 | missed on the schematic | `tdc`, TDC with drivers and loads, 8 seeds | schematic |
| tdc_zero_ones | at most 3 | 3 | fast temp=125 | met on the schematic | `tdc`, TDC with drivers and loads, 8 seeds | schematic |
| tdc_zero_jump | at most 4 | 6 | fast temp=125 | missed on the schematic | `tdc`, TDC with drivers and loads, 8 seeds | schematic |
| review_drift_lock | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_drift_error | at most 6 | 4 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_rail_margin | at least 32 | 65 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_ref_loss_clear | at most 60 | 38.1 ns | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_ref_loss_lock | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_drift_ramp_failed | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_drift_ramp_relock | at most 750 | 134 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_move_losses | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_move_settle | at most 256 | 194 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_move_short | at most 1 | 1 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_research_fail_fine | at most 1 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_research_fail_band | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| review_checks | at most 0 | 0 | tt | met | `ctrl`, control logic in Icarus around the testbench's plant | RTL |
| divider_powerup | at most 0 | 0 | tt temp=-40 | met on the schematic | `divider`, whole divider, every N, 8 seeds | schematic |
| dco_fine_range | at least 1.5 | 1.8962 | slow temp=-40 | met on the schematic | `dco`, DCO with bias and output buffer, 8 seeds | schematic |
| norm_kg | at most 15 | 7.7946 % | slow | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| norm_kg_cases | at most 15 | 9.9351 % | slow | met on the schematic | `model`, loop model fitted to the corner's block runs | model |
| norm_failed | at most 0 | 15 | slow | missed on the schematic | `model`, loop model fitted to the corner's block runs | model |
<!-- generated rows: end -->

Notes on the rows:

- The loop rows at every corner (lock_settle to ref_spur) come from two runs, because the whole loop on
  transistors takes about 50 CPU-minutes a corner. The settling run uses a behavioural DCO and divider
  fitted to that corner's schematic runs, with the TDC and logic as in the design. The ten-cycle run has
  every analog block on transistors, started in lock at N = 23. The whole loop on transistors runs at tt alone (lock_tt).
- In the run of this table the power row was the analog blocks' supply alone over the ten transistor
  cycles at 5.75 GHz. It now counts the whole IP, and its figure and parts from a later run stand under
  Power.
- setup_slack and hold_slack are the worst over the flow's slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V,
  25 C) Liberty corners with a 5% derate, so they read at tt in the table. The worst setup path is the
  half-period path from the falling-edge capture of the TDC word into the loop filter (176 ps at slow); the
  worst hold path is at fast (18 ps). The routed block has no router violation, and `check_setup` finds no
  unconstrained endpoint.
- synth_setup_slack, the setup slack of the synthesised netlist at the same Liberty corners, came after
  the run above and is not in its table. It read 0.1145 ns at slow in run c10-synth (`signoff sim ...
  synth --corner tt` on the sources of this revision), with 13,539 cells of 1,725.7 um2.
- range_hold_fmax, range_hold_fmin, tdc_widest_bin, tdc_zero_jump and norm_failed are missed and stand in
  `signoff/pending`. agreement_cycles is met in this run, but its figure turns on the start that the
  bench's moves leave (22.9% at slow in the run on commit 6b5fb3d, from a start of 11 codes against 8
  here), and at fast the ten cycles held the phase at an error of 10, so the item stays open there as
  agreement-start.

## Power

The power row counts the whole IP at 5.75 GHz (N = 23), tt, 25 C and 0.70 V, as the mean over ten
reference cycles in lock. The analog blocks draw from `vdd` through the IP's supply straps, so their part
holds the straps' loss. The 22 port drivers from the logic to the DCO and divider, and the two reference
buffers, draw from the logic's supply and are measured there. The control logic's part is the OpenROAD
flow's vectorless estimate, which the loop bench takes from the logic power record described in the flow
notes (Control logic through the OpenROAD flow, Power record). The 100 pF decoupling is part of the top
cell and, being ideal, draws no mean power.

<!-- generated power: begin -->
Generated by doc/datasheet.py from the clean-clone run of .ci/run on commit ebcf308.

| Part | Power | From |
|---|---|---|
| Analog blocks on vdd (DCO with its decoder, bias, output buffer, divider, TDC) with the straps' loss | 2.082 mW | schematic |
| 22 port drivers and 2 reference buffers, from the logic's supply | 0.000505 mW | schematic |
| Control logic, vectorless estimate at the TT Liberty | 1.976 mW | routed logic, recorded from the flow bench run flowrun-d (signoff sim of the flow bench alone, eight threads) on the sources of commit f28fc90 |
| Whole IP, the power row | 4.058 mW | schematic and routed logic |
<!-- generated power: end -->

The loop bench reads the logic's figure from its record, which `make logic-power` writes from a finished
flow run, and the row logic_power_record fails when the record lies more than 2% from the flow's own
estimate in the same signoff run.

The specification allows 32 mW (16 mW stretch). The logic's figure is vectorless, and in tracking the
register port is idle and the TDC word moves a bit or two a cycle, so it is an upper estimate. The run printed
the drivers' part as 0.0005 mW. Read again from the run's saved supply current with the bench's own
averaging, it is 0.52 uW. The reference buffers switch every cycle, and the code drivers only when a code
changes.

The benches of single blocks give their own figures. These come from the CI run on commit 85bc8ca.

| Block | Power | Conditions | From |
|---|---|---|---|
| DCO with its bias and output buffer | 2.31 mW (1.97 mW at 125 C) | tt, -40 C, near 5.75 GHz, worst of 8 seeds | schematic, `dco` |
| TDC | 18.7 uW (19.8 uW at 125 C) | tt, -40 C, energy of a measurement at the 250 MHz rate, worst of 8 seeds | schematic, `tdc` |

## Margins

### Doubled wire loads

`make wireload` reruns the prescaler, divider, DCO and TDC benches at tt, slow and fast, both temperature
ends, with every wire load doubled from 0.15 to 0.3 fF, outside CI. The figures below are the worst of 8
seeds from the schematic, on the cells of commit 35739ab, whose DCO and divider are the ones in this
revision. The TDC has since had its pad chain lengthened to twelve stages and its samplers retimed, and
its doubled-load figures below are of the earlier cell; the new cell has not been run with doubled loads. The full tables are in `doc/notes/wireload.md`.

| Block | Figure | 0.15 fF | 0.3 fF |
|---|---|---|---|
| prescaler | highest working input, slow, 0.665 V, -40 C (nominal devices) | 19.0 GHz | 16.5 GHz |
| prescaler | highest working input, slow, 0.665 V, 125 C (nominal devices) | 16.75 GHz | 14.25 GHz |
| prescaler | ratios at 6.9 GHz, every corner and seed | exact | exact |
| divider | ratio error, every N, every corner, and at 6.9 GHz at slow | 0 | 0 |
| dco | fmax, worst (slow, -40 C) | 6.652 GHz | 6.629 GHz |
| dco | fmin, worst (fast, -40 C) | 2.723 GHz | 2.722 GHz |
| dco | band overlap, worst (slow, -40 C) | 89.4% | 88.3% |
| dco | fine range in top steps, worst (slow, -40 C) | 1.87 | 1.91 |
| tdc | mean step, slow, 125 C | 9.88 ps | 11.61 ps |
| tdc | span, fast, -40 C | 180.4 ps | 212.2 ps |

Every row holds with the doubled load. The prescaler keeps 2.1 times the 6.9 GHz that the specification
asks for. The TDC's own check of a saturated word fails at slow, 125 C, where the longer chain spans about
395 ps against the bench's 400 ps lag (listed as wire-load-tdc).

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings that the
specification's ranges allow, on the schematic with mismatch seed 1 (the bias and output buffer on nominal
devices). The figures are from commit d14cf1e (dco, prescaler, divider, tdc) and 7a3d5fa (bias, outbuf,
divider-top), on the cells of this revision except the TDC, whose figures are of the cell before its
pad chain was lengthened; the tables are in `doc/notes/crossings.md`.

| Crossing | Process, supply, temperature, passives | Tightest figures | Rows and budgets |
|---|---|---|---|
| slow-cold | ss, 0.665 V, -40 C, 1.2 | DCO fine range 1.87 top steps (floor 1.5), fmax 6.65 GHz; prescaler 18 GHz | all held |
| fast-hot-low | ff, 0.665 V, 125 C, 0.8 | DCO fmin 2.78 GHz (limit 3.0); TDC span 252 ps | all held |
| slow-passives-low | ss, 0.665 V, 125 C, 0.8 | DCO fmin 2.37 GHz, fmax 6.97 GHz; divider exact at 7.7 GHz | all held |
| fast-passives-high | ff, 0.735 V, -40 C, 1.2 | DCO fmax 6.52 GHz | all held |
| fast-passives-high-hot | ff, 0.735 V, 125 C, 1.2 | DCO fmax 6.54 GHz; output duty 50.9% | all held |

The divider ran N = 12 and 23 at 8.0 GHz at fast-hot-low, 10% above the DCO's highest frequency there. The
model, loop and settling benches were not run at the crossings.

## Plots

![DCO tuning curves](dco_tuning.png)

The frequency of every band at fine codes 0 (solid) and 255 (dashed), mismatch seed 1, from the schematic
in the dco bench of the run named above.

![Settling at tt](lock_transient.png)

The TDC error and fine code of each reference cycle at tt, N = 12, from a phase step: the whole loop on
transistors (schematic) and the same start on behavioural blocks fitted to it, from the settle bench.

![Phase noise by source at tt](phase_noise.png)

The phase noise at 5.75 GHz by source after the loop, from the model bench at tt (an estimate from
simulated device noise and sensitivities).

![Routed control logic](ctrl_layout.png)

The routed control logic from the flow bench: M2 blue, M3 green, M4 red, M5 orange, M6 violet (supply
straps), M7 cyan.

## Verification runs

The rows above come from `signoff run signoff/sustileclock.toml`, which CI runs in a clean clone, and the
power table from the loop bench alone, as its label says. The CPU of each bench in the CI run follows.

<!-- generated cpu: begin -->
Generated by doc/datasheet.py from the clean-clone run of .ci/run on commit ebcf308.

| Bench | Runs | CPU a run (min) | CPU in all (min) |
|---|---|---|---|
| ctrl | 1 | 0.3 | 0.3 |
| dco | 6 | 4.7 to 6.9 | 32.8 |
| divider | 6 | 5.7 to 6.4 | 36.6 |
| flow | 1 | 52.5 | 52.5 |
| logic | 1 | 1.1 | 1.1 |
| loop | 3 | 13.8 to 19.4 | 47.4 |
| model | 3 | 5.5 to 6.2 | 17.7 |
| prescaler | 2 | 1.3 to 1.4 | 2.6 |
| range_hold | 3 | 5.2 to 5.9 | 16.7 |
| reset | 1 | not printed by the bench | |
| settle | 1 | 30.3 | 30.3 |
| synth | 1 | 0.8 | 0.8 |
| tdc | 6 | 3.6 to 4.9 | 25.2 |
| all | | | 263.9 |
<!-- generated cpu: end -->

The CI run took 2,574 s of wall time on an 8-core machine: 2,204 s for the rows, whose longest runs are
the flow (52.5 CPU-minutes on eight threads) and the whole transistor loop (30.3 CPU-minutes on one
thread), and 251 s for the four planted faults, whose runs took about 18 CPU-minutes. The benches took
about 282 CPU-minutes in all, against about 326 in the clean-clone run on commit ea2853c (2,916 s), before
the CPU cuts of the loop, tdc, dco and range_hold benches and the smaller logic. The one on commit 85bc8ca
took 3,885 s and about 400.
Each planted fault was caught: the reversed fine pins by the bandwidth row, the prescaler's swapped clock
phase by prescaler_div5, the inverted error sign by the logic bench, and the periods in ns by
synth_setup_slack, the row of the synthesis timing bench, in about a CPU-minute where the whole flow took
75.

The CPU of a run depends on the load beside it. In the CI run on commit 5b46e87, with the flow on four
threads, the same dco and divider benches took 11 and 10 CPU-minutes a run, the settling run 49 and the
flow 100.6, and CI took 5,620 s.

## Open items

This revision is not releasable. `signoff/pending`, which CI prints, holds every open item with its reason.
In short:

- The DCO runs from a resistor header on vdd, at about 10 GHz/V near 5.75 GHz. A range picked once at
  start-up does not hold over the whole -40 to 125 C by 0.665 to 0.735 V box (range_hold_fmax 4.87 GHz
  and range_hold_fmin 4.01 GHz at fast), and in a run of the design review a supply tone of about
  0.15 mV at 1 MHz cleared the lock flag. The header rail regulator `dco_reg` is built and checked on
  its own but is not in the design, and its noise, set-point spread and fine-step droop are still open.
- The TDC's widest bins read 1.51 to 1.52 steps at three of the six corner and temperature ends (against
  1.5) and its error jumps 6 codes across zero lag at fast, 125 C (tdc bench, seed 1). The quarter-step
  sweep of the whole span for every seed (`make tdc-sweep`, TDC notes) found the widest bin at up to 2.2
  mean bins and a jump over 4 codes in three of 48 runs. No code is missing in any run, and the bins
  near lock average one step.
- On the ten transistor cycles the model's phase differs by up to 12.5% of the step at slow (5.7% at tt,
  3.6% at fast), within the 20% allowed, but the figure turns on the start that the bench's moves leave
  (22.9% at slow on commit 6b5fb3d), and at fast the ten cycles held the phase. The DCO's frequency at a
  code depends on its history (floating bottom plates of its band capacitors).
- In the model's normalisation cases with two-step bins, 15 normalisations at slow and 3 at tt end with
  their fail flag (norm_failed), although k stays within 11% of its aim.
- CI takes about 43 minutes (2,574 s) on 8 cores and about 282 CPU-minutes, against the aim of 30
  minutes, and a machine of 2 cores would need about 141 minutes, over its 120.
