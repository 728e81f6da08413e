Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the
requirements and the plan. Each fault below was shown with a worked case. The table gives the case,
its severity, the fix now in the design (or why there is none) and what covers it. Where nothing
covers a fault yet, the part that will is named, and the item stands in the pending list that CI
prints (``signoff/pending``).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Kp x G = 0.1 and Ki / Kp = 1/40 with one cycle of delay give a 4.1 MHz crossover but a 5.9 MHz
       closed-loop bandwidth, and 6.8 MHz with a 15% normalisation error.
     - fatal
     - Kp x G_nom = 0.07 (kp = 0.25 code a step at G_nom = 0.28) and Ki = Kp / 64 in ``loop_filter``.
       The bandwidth row is the closed-loop -3 dB point.
     - Rows bandwidth and peaking of the ``model`` bench, worst N after normalisation at every corner
       (3.75 MHz and 1.24 dB at tt in its run of 2026-12-21, model fitted to schematic block runs).
   * - R2
     - The DCO range sized at tt loses 3.0 GHz at fast (cscale 0.8, 0.735 V) and 5.75 GHz at slow.
     - fatal
     - The bare ring was simulated first at slow and fast, both temperature ends, four seeds
       (``make dco-bare-ring``). The header has a 2-bit range, the bank 6 bits.
     - The dco_fmin and dco_fmax rows, every corner at -40 and 125 C, worst of 8 seeds (dco bench).
   * - R3
     - A 6.5% top band step at tt grows to 7.8% at cscale 1.2 against an 8% fine range; a fine DAC
       mirrored from a constant-gm reference does not track the ring and leaves gaps of 3% of f.
     - fatal
     - The header is a set of PMOS fingers with series resistors, so resistor ratios set the weights
       and the current follows the ring. The fine DAC is made of switched fingers of the same header on
       the same bias, so the fine range stays a near fixed share of the ring current.
     - The band_overlap row, every corner at both temperature ends, 8 seeds; the dco bench's
       top_step_pct and fine_range_steps figures.
   * - R4
     - A binary current DAC with 15 mV mismatch on every device has a mid-scale DNL sigma of 3.2 LSB;
       a 6 LSB gap at the lock code stops the lock flag.
     - serious
     - Segmented fine DAC: 15 thermometer units for the top 4 bits and binary cells of 8, 4, 2 and 1
       LSB, each a header finger whose resistor sets its weight, with switch fins scaled so that every
       cell has the same switch share.
     - The dco bench's dnl_lsb figure, from the finger currents in 8 seeds (not from frequency). The
       model run with the measured DNL is not built.
   * - R5
     - ``sync`` released from a falling-edge register and a free-running prescaler put the first
       ``div`` edge anywhere in one prescaler period plus the divider latency; first samples
       saturate and 31 to 55% of hops search again.
     - fatal
     - ``sync`` from a rising-edge register; the prescaler is held while it is high; its release goes
       through a two-flop synchroniser clocked by the DCO, and the first count is shortened by the
       fixed latency.
     - The divider bench prints the first TDC sample's distance from the lock point for every N.
       Row relock of the ``model`` bench, every change of N from random start phases (0.264 us at tt).
   * - R6
     - After a search the fine code restarts at mid-scale with half a band step left; lock takes 420 to
       860 cycles and a search one band off over 4 us.
     - serious
     - The search goes on through the top 4 fine bits, decided by saturation or drift; the gains rise
       while e is saturated; a hop keeps its stored fine code.
     - Testbench cases startup and hop (``tests/rtl``, around a plant in SystemVerilog). The relock,
       recovery and start-up rows need the loop model.
   * - R7
     - With N = 23 out of reach the search ends at the fastest band and the rail rule moves past the end;
       start-up never finishes.
     - serious
     - At most two band moves for each N, never past an end or back to a band tried; an N that still
       fails is marked invalid with cal_fail and its number, and start-up goes on.
     - Testbench cases unreachable_high, unreachable_low and band_gap.
   * - R8
     - A lock at fine code 250 with D = 16 clamps the +D step, so k reads 1.52 times too high and the
       bandwidth reaches 9.3 MHz; a live proportional path biases the slope by 5 to 34%.
     - serious
     - The whole filter output is held (a dithered average of the code); D = 32 with both steps inside
       the range, the band moved first when the code is within 32 codes of a rail; at least 8 repeats.
     - Testbench cases startup (k within 1% of the plant's), the step sweep in the control-logic notes
       (worst 7.5%) and ``tests/rtl/tb_normalise.sv``. The ``model`` bench also locks the fine code 32
       codes from each rail (3.99 and 3.89 MHz at tt) and runs the DCO gain 30% off (3.72 and 3.67 MHz).
   * - R9
     - A 250 ns settling run is shorter than the 64-cycle lock count; with 1,250 devices the whole CI
       load is 400 to 1,100 CPU-minutes.
     - serious
     - Lock count 32; the settling run at N = 12 from about 10 steps for about 80 cycles, started first;
       the behavioural run event-driven; each bench's CPU time recorded.
     - The lock_tt and lock_tt_flag rows (settle bench); CPU times in the README.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A loop locked with the fine code near a rail has no way to change band as temperature or
       supply drifts, so the code saturates and lock is lost.
     - serious
     - In tracking, when a sample is in range and the fine code is within 32 codes of a rail, locked
       or not, the band moves one step with the fine code offset by the band step in use. Loss of lock
       is blanked for 32 cycles after the move, the step is relearned from the integrator, and a failed
       re-search of a valid entry searches once more.
     - Testbench case drift (the DCO slowed 8% and restored in lock), held by the rows
       review_drift_lock (no lock drop) and review_drift_error (abs(e) at most 6) of the ``ctrl``
       bench; its run of 2026-12-21 gives no drop and a peak of 4. The logic bench's temperature and
       supply ramps in lock around the model's plant give no drop and peaks of 3 and 5.
   * - S2
     - The range is chosen once at start-up, but a range chosen at one temperature or supply may not
       cover 3.0 to 5.75 GHz at another.
     - serious
     - Measured first on the present DCO: D is 1.31 to 1.46 over the box, so no range holds. A
       revision (B1 to B8 below) held both rows in its own range-hold runs, but is not in the design
       yet (see B9).
     - Rows range_hold_fmax and range_hold_fmin of the ``range_hold`` bench at every corner and seed
       (listed as open with their figures).
   * - S3
     - A fine range of 1.2 top steps leaves no room for the +32 and -32 normalisation steps near a band
       edge, and pre-lock moves the band only at a rail.
     - serious
     - Pre-lock moves the band whenever the code is within 32 codes of a rail; the normalisation codes
       are clamped; the fine range is 1.8 to 5.8 top steps over the corners run.
     - Testbench case startup, held by the row review_rail_margin of the ``ctrl`` bench (every stored
       code at least 32 codes from both rails; 64 in its run of 2026-12-21), and
       ``tests/rtl/tb_normalise.sv``.
   * - S4
     - With the reference gone the logic stops, so lock stays asserted while the DCO drifts open loop.
     - serious
     - A watchdog clocked by the divided clock clears the lock output after a few div cycles without a
       reference edge, and sets the sticky loss bit.
     - Testbench case ref_loss, held by the rows review_ref_loss_clear (lock cleared within 60 ns;
       38.1 ns in the ``ctrl`` bench's run of 2026-12-21) and review_ref_loss_lock (no rise of the lock
       output while the reference is absent).

Review of the first-cut DCO
---------------------------

The first-cut DCO, with a binary resistor-shunt fine DAC in place of the planned header fingers, was
reviewed by simulation against the specification and the faults above.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A fine-code step across the 127/128 carry, with each port driven by a kit INVx1, kicks the
       phase 1.5 to 2.3 ps against the frequency step. The slow edge of the large MSB gate lets the
       DAC pass through codes near a rail, which by itself makes a reference spur near -30 dBc.
     - serious
     - The fine DAC is segmented as the plan says (see R4), and a two-level kit-gate decoder inside
       the DCO drives every finger switch with a driver sized to its gate, so that all cells switch
       within a few ps of each other.
     - The dco bench's kick_ps figure: the largest phase jump at the 127/128, 63/64 and 191/192
       steps, both directions, seed 1 at band 63, at every corner run. No row of the specification
       holds it; the reference spur row needs the loop bench.
   * - F2
     - The resistor header follows vdd at about 10 GHz/V near 5.75 GHz, so 1.3 to 1.5 mV of ripple
       at 250 MHz on vdd makes a -30 dBc spur.
     - serious
     - The header rail regulator ``dco_reg`` is built: a PMOS pass device, a two-stage amplifier and a
       reference of two threshold differences. On its own it rejects the supply 45 times or more at
       DC. The DCO does not use it yet (B9).
     - ``make dco-reg`` (regulator notes); listed as open (dco-supply-pushing).
   * - F3
     - The 2-fin devices of the bias core set most of the header noise: about -88 dBc/Hz at 1 MHz
       from bias, header and DAC alone, close to the whole DCO budget of the plan.
     - minor
     - Planned with the revision: every header finger's gate is switched to vss, so no bias node
       feeds the header and the rail's noise takes the bias's place in the budget. Not in the design
       yet.
     - Listed as open (dco-bias-noise). The jitter row of the ``model`` bench holds the estimate with
       this noise in it (1.23 ps at tt, an estimate from simulated sensitivities and device noise).

Review of the first loop
------------------------

The first transistor loop was reviewed after it locked at tt, by reading its cells, benches and logic
and by short runs of them. The figures in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - No device carried junction areas, so every source and drain junction was missing. With them the
       DCO at slow, -40 C, band 63, fine 255 fell from 6.57 to 5.69 GHz.
     - serious
     - Every device of the own cells carries asej, adej, psej and pdej from one per-fin area and
       perimeter (``benches/ngspice.py`` states them with their basis), and the benches give the kit
       cells' devices the same. The DCO was sized again (larger ring, lighter load and bank switches,
       wider range steps), the TDC was rewritten with fewer devices, and the divider was redesigned for
       L2 with its sizes kept.
     - Every block row at every corner, both temperatures, 8 seeds. Before and after tables are in the
       DCO, divider and TDC notes (``doc/notes/``).
   * - L2
     - The logic holds ``sync`` from reset, but a q-sampled flip-flop powered up at 1 froze the prescaler
       before the counters loaded, so the first period after the release was one DCO period long.
     - serious
     - The prescaler is never frozen. Under ``sync`` every q edge reloads the counters, and one DCO
       period after the release the prescaler is forced into its release state at one clock edge.
     - Row divider_powerup (``divider.powerup_failures``, at most 0): the divider bench holds ``sync``
       from t = 0 and powers up from four node states at N = 12 and 23, every corner and temperature.
   * - L3
     - The release falls anywhere in one DCO period, so the first sample after a re-alignment can land
       past saturation at the late end of the window.
     - serious
     - The divider bench prints the first sample at both ends of the window for every N and corner.
       The search counts saturated samples before the first in-range one at their clipped value in the
       drift test, so a window that starts saturated is decided by its drift.
     - Figures realign_early_steps and realign_late_steps of the divider bench. In the CI run on
       commit f2d5885, with the hand-written TDC, they span -44 to +40 steps, and the late end
       saturates for 3 values of N at fast, -40 C and 1 at tt, -40 C (listed as realign-window).
       Testbench case late_release (11 windows started saturated, all decided right) and the logic
       bench's late_release case.
   * - L4
     - Ratios were means of counts over a window, and the band overlap was taken over pairs picked by
       the first seed only.
     - moderate
     - The divider and prescaler rows hold the worst single period. The dco bench takes the overlap in
       every seed over the top pairs and the highest carry of each band bit, where it can fail.
     - Rows divider_ratio, divider_6g9, prescaler_div4, prescaler_div5 and band_overlap; unit tests with
       counts of 3, 5, 3, 5 in both orders.
   * - L5
     - The loop deck drove the codes from ideal bridges on an ideal supply.
     - serious
     - Each code, P, S and sync port is driven by a kit INVx1 on the logic's own supply, with a wire
       load, and ``vdd`` reaches the analog blocks through 0.2 Ohm of supply straps with 100 pF of
       decoupling (``doc/notes/loop.md``). The supply power is taken at that source.
     - The loop and settle benches, whose decks are described in the loop notes.
   * - L6
     - Locked at N = 20, the DCO drifts +10% over 4,000 cycles. Lock drops, the band moves no more, the
       code runs to its rail, the re-search runs out of cycles and N = 20 is marked failed.
     - serious
     - Band moves in tracking locked or not, blanking and relearning after a move, and a retry of a
       failed re-search (row S1 above).
     - Testbench case drift_ramp, held by the rows of the ``ctrl`` bench (lock back 135 cycles after
       the ramp, no entry failed), and the logic bench's drift case around the model's plant (lock back
       129 cycles after the ramp).
   * - L7
     - The full transistor settling run took 75 to over 94 minutes and started late, and CI failed at
       135 minutes on a slower machine.
     - fatal
     - The rows stand longest first, so the run starts first. The run ends when the lock flag rises,
       the register writes and the sync hold run on a 2 GHz reference, the preparation runs are fewer,
       and the TDC has 463 devices in place of 568.
     - CI's wall time and the settle bench's ``cpu_min`` (README). In the CI run on commit f2d5885 the
       run locked (hold 1 step) in 42.6 CPU-minutes, 36.1 in a run of the same deck beside fewer jobs,
       and CI took 3009 s. Steps up to 8 ps were 40% cheaper but stopped on the time step; the
       settling run over its 40-minute budget under load and CI over 30 minutes stay listed.
   * - L8
     - The documents gave no junction values a fin, and the DCO's top at slow, -40 C turns on them.
     - moderate
     - The datasheet's opening and the block notes state both values.
     - The datasheet's opening.

Review of the revisions
-----------------------

One reviewer who had no part in the plan read the specification, the revised plan and the findings
above.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At the fast process one range spans about 2.5 from band 0, fine 32 to band 63, fine 223, while
       covering 3.0 to 5.75 GHz over the box needs 1.917 x D^2 x rho, and the supply alone makes D
       about 1.125.
     - serious
     - Measured on the present DCO: D is 1.31 to 1.46 over the box (10 to 16% from temperature, 16 to
       18% per 100 mV of supply). The revision of B1 answers it; open with S2.
     - The ``range_hold`` bench, as for S2.
   * - A2
     - A regulator on the ring node holds the node that the fine DAC and the range fingers move, so it
       cuts KDCO with the supply pushing.
     - fatal as first written
     - ``dco_reg`` regulates the header's own supply, with the fingers, resistors, range fingers and
       DAC cells below it, so the ring stays current-fed. Open with F2 until the DCO uses it.
     - KDCO, overlap and fine range of the dco bench once the DCO runs from the rail.
   * - A3
     - At a fine range of 1.2 top steps some frequencies leave no band 32 codes from both rails, and a
       tracking move up from code 224 lands inside the lower margin.
     - serious
     - The DCO keeps at least 1.5 top band steps of fine range in every corner and sample, and the
       tracking thresholds sit at the 32-code normalisation margin.
     - Row dco_fine_range (``dco.fine_range_steps``, at least 1.5; 1.87 at slow, -40 C in the dco
       bench's run after resizing); the drift cases of the ``ctrl`` and logic benches.
   * - A4
     - A full band sweep at the box's four corners, two processes and eight seeds costs about 19
       CPU-hours.
     - serious
     - The ``range_hold`` bench steps only 12 codes a transient (each range's check code and two end
       codes), four transients a seed; overlap and fine range stay at the fixed corners.
     - About 17 CPU-minutes a corner on the present DCO (DCO notes, Range hold).
   * - A5
     - With one cycle of delay, a band move that leaves e codes of error peaks the TDC error near 3e,
       so a stored band step a few codes off drops lock.
     - moderate
     - Loss of lock is blanked for 32 cycles after a move, the wide-error rule then counts only errors
       past 20 steps until the lock window holds again (at most 256 cycles), and the band step is
       relearned from the integrator.
     - Testbench case move_residual, held by the ``ctrl`` bench's rows (no loss of lock, settling
       within 256 cycles; 194 in its run).

Review of the loop-rule changes
-------------------------------

The changes above to the lock rules, band moves and re-alignment were reviewed by one reviewer who had
only the specification and the plan, and who worked cases in a cycle model of the loop. Each finding
was then reproduced, where it could be, as a testbench case on the RTL.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A band step a few codes off after a move keeps the error past 6 steps for 50 to 100 cycles, so
       loss of lock follows after the blank, and drift across successive bands makes such residuals.
     - serious
     - On the RTL the 3 and 8-code cases did not fail, but steps 16 to 24 codes off at G = 0.26 to
       0.35 did. After a move the wide-error rule counts only errors past 20 steps, or saturated
       samples, until 32 samples within 2 steps have held again, for at most 256 cycles.
     - Testbench cases move_residual and move_sweep; rows of the ``ctrl`` bench (no loss of lock,
       settling at most 256 cycles). One case is left: 24 codes long at G = 0.35 still drops lock once
       (recorded in the control-logic notes).
   * - M2
     - A stored band step 40 codes short makes the loop move back and forth between two bands.
     - serious
     - Not reproduced on the RTL: in 30 runs with stored steps of 40 to 202 codes at three gains the
       band moved exactly once. A rule of no second move before relock was tried and rejected,
       because a 10% ramp then ran the code into its rail.
     - Testbench case move_short, held by the ``ctrl`` bench's row (at most one move).
   * - M3
     - Calibration could store fine codes inside the 32-code tracking margin, so normalisation would
       clip.
     - serious
     - Already answered: pre-lock moves the band whenever the code is within 32 codes of a rail, and
       normalisation starts only 32 codes from both rails.
     - Row review_rail_margin of the ``ctrl`` bench (65 codes in its run) and the logic bench's
       startup case (53 codes).
   * - M4
     - The retry of a re-search is untested in operation and left the DCO on its last trial codes.
     - moderate
     - After the retry fails, the logic loads the last codes that had lock and holds, with cal_fail
       and the N flagged.
     - Testbench case research_fail, held by the ``ctrl`` bench's rows (held at the last locked codes).

Review of the DCO revision
--------------------------

The revision of the DCO (the range plan, the regulated header rail and the header bias) was reviewed
before it was sized, by one reviewer who had only the specification and the plan, with drift figures
measured on the present DCO. The reviewer worked each case by hand and with small device runs. The
fixes were then sized and run, but the revised DCO is not in the design yet (B9), so every finding
stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With a 4% band step and the header on a 0.60 V rail, the drift grows to about 1.29 at the top
       and 1.35 at the bottom, and one range needs a span of about 4.0 against 3.75, so no check code
       closes with a 6-bit bank.
     - fatal
     - The drift falls as the ring runs further from threshold, so the revised header is 2.4 times
       stronger and the node capacitance larger. The bank is of MOS capacitors in wells of their own,
       so its step is near 3% at both slow and fast. Three thermometer-coded range fingers step the
       ranges evenly by about 1.14, and the check code moves to 8 bands below the top. In its own
       range-hold runs (14 samples at tt, slow and fast) the revision held both rows, fmax hold 6.33
       GHz or more and fmin hold 2.56 GHz or less.
     - Rows range_hold_fmax and range_hold_fmin.
   * - B2
     - At 0.665 V the rail has 65 mV of supply, which a small pass device cannot use, and the
       reference's mismatch moves the set point by tens of millivolts.
     - serious
     - The pass device is 2400 slvt fins (24 mV to spare at slow, 125 C, 5 mA) and the matched
       devices are one-fin units. The set point still spreads by 35 mV (one sigma), with no trim.
     - ``make dco-reg``; listed as open (rail-setpoint-spread).
   * - B3
     - 50 pF on the rail cuts ripple at 250 MHz only 2 to 5 times.
     - serious
     - 250 pF, which gave a line gain of 0.04 to 0.15 at 250 MHz in a run of ``make dco-reg``.
     - ``make dco-reg``; the dco bench's spur figure once the DCO uses the rail.
   * - B4
     - A MOS capacitor whose channel sits on vdd brings the supply back into the bank, about -2.7 GHz/V
       at band 0.
     - serious
     - The revised bank's switches, bleeds and channels, and the fixed load's sources, sit on the rail.
     - The dco bench's Kvdd once the DCO uses the rail.
   * - B5
     - Rail noise of 20 nV/rtHz reaches f at about 12 GHz/V and can take the whole jitter budget.
     - serious
     - 250 pF lowers the rail's noise to 10 to 13 nV/rtHz at 100 MHz; the noise budget is to carry the
       rail as a source.
     - The jitter row of the ``model`` bench once the DCO uses the rail.
   * - B6
     - A 1 MOhm, 2 pF filter on the header gates adds its own noise, offsets from leakage and
       microsecond kicks after a range switch.
     - moderate
     - No filter: the revised fingers' gates are switched to vss, so no bias node feeds the header.
     - The dco bench's DNL and kick figures.
   * - B7
     - A 32-code step droops the rail for long enough to bias the gain that normalisation measures.
     - moderate
     - The 40 uA step moves the rail by 4 to 65 uV on its own (``make dco-reg``); see B9 for what the
       slow recovery does to the benches.
     - ``make dco-reg``, step figures.
   * - B8
     - A box bench of 96 transients of the DCO with its rail takes several CPU-hours.
     - serious
     - Twelve codes a transient and one rail probe a corner and range; the revised DCO's range-hold
       run still took about 5 minutes a seed beside other runs.
     - The ``range_hold`` bench's ``cpu_min``.

A ninth fault was found when the revision ran in the benches:

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B9
     - The regulator's loop has a unity-gain frequency of 2.4 to 87 MHz and settles a load step to
       0.1 mV only after 74 to 167 ns. A DCO transient that starts it from its operating point under a
       resistor, or steps the code, moves the rail by several millivolts for tens of nanoseconds, so
       frequencies read a few nanoseconds apart differ by more than one LSB. In the model bench the
       fine bits read 12.8 LSB for bit 0, the fitted fine steps fell, and the bandwidth came to 0 MHz.
     - fatal for the revision
     - Open: a regulator loop that settles within a few nanoseconds, or benches that let the rail
       settle before each precise reading. The revision waits until then.
     - The model bench's fine-bit weights against the finger weights.

Review of the margins
---------------------

The margins work was reviewed after it landed, by a clean-clone CI run, a sweep of the TDC's word
against lag, a trace of the ten-cycle agreement run against the model, and runs of the logic and the
model in cases that no bench runs. One reviewer of the revised plan then worked its answer by hand and
with the loop model (E1 to E6). The last column names the rows and runs that cover each finding, and
``signoff/pending`` the key under which an open one stands.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The resistor header follows vdd at about 10 GHz/V near 5.75 GHz. A 0.15 mV tone at 1 MHz
       clears the lock flag, 0.5 mV loses lock, and the transistor settling run with 1 mV at 10 MHz on
       its supply never locked in 288 ns.
     - fatal
     - Open: the DCO on a regulated rail, with the supply in the model.
     - Pending dco-supply-pushing; rows range_hold_fmax and range_hold_fmin.
   * - C2
     - With 65 mV across its pass device at 0.665 V the first regulator rejects 8 to 17 dB at 1 MHz,
       its loop runs at 2.4 to 333 MHz over corners, and its noise would cost several ps.
     - serious
     - Open: a lower set point with headroom at 0.665 V, and the rail's noise in the budget.
     - Pending rail-noise, rail-setpoint-spread and rail-flatness.
   * - C3
     - At tt the TDC word reads odd counts only, bins two taps wide, and holds 6 or 7 ones from -14 to
       +2 ps of lag, then jumps 12 codes, with the sign 4 ps late. No bench sees it.
     - serious
     - The tdc bench sweeps seed 1 at half a step in a zero window and a lock window at every corner
       and temperature end. Twelve pad stages put the zero-lag word at 2 ones (3 at fast, 125 C), the
       falling-tap window closes about half a step later, and a 2-fin phase detector and a dummy load
       on the arbiter keep the word linear near zero. No code is missing and the bins near lock are one
       step on average; the widest bins read 1.50 to 1.53 steps and the jump across zero is 6 codes at
       fast, 125 C. The model's TDC takes the bin near lock, the zero-lag words and the sign's flip from
       the same windows.
     - Rows tdc_missing_codes, tdc_zero_ones (met); tdc_widest_bin, tdc_zero_jump (pending, with
       three recorded timings of the window in the TDC notes).
   * - C4
     - Normalisation swings 48 G steps below lock, across the zero-lag jump at fast; the fast
       bandwidth fell to 2.72 MHz with the DCO gain 30% high, and a 0.1% reference step dropped lock.
     - serious
     - The lead-in is D + 6 codes below the lock code, so the swing runs from 38 G above lock to 26 G
       below and stays on the reference-leading side, in the RTL and its port alike. A creep code after
       each group of four fine steps moves the phase through a bin when G is under 0.25. Model bench
       runs on an earlier TDC state: the fast bandwidth with the gain 30% high is 3.78 MHz and 1.24 dB
       (2.72 MHz and 1.61 dB before), k times G within 7% of nominal at tt and fast and 12% at slow.
     - Rows norm_kg and norm_kg_cases; row norm_failed lists the band pulses that still saturate in
       some two-step-bin cases; logic-bench case tdc_offset. A reviewer of the new rule who saw only
       the specification and the plan found its top sample can saturate at fast with the gain 30% high,
       and four smaller faults (pending normalisation-review).
   * - C5
     - The ten-cycle agreement compares unlike starts: the lock code is read while the DCO settles, an
       in-loop offset of 0.7 code is unexplained, and at fast a dead-zone reading sized the step.
     - serious
     - The lock code is read from 10 to 20 ns of a 20 ns loaded run. The model's logic reads the
       transistor run's own words up to the start, its divider edge starts at the transistor run's phase
       from edge times, and the DCO offset measured in the loop before the start is carried into it. No
       step is sized from a saturated or dead-zone word, and the compared window starts after the last
       move. Taking the loop apart at tt put the in-loop offset in the port drivers (0.85 code) and in
       the start-up history of the band capacitors' floating bottom plates (1.3 codes); the DCO also
       runs up to 4 codes fast for about 20 ns after a large code step. Loop bench runs on an earlier
       TDC state: 3.4% at tt, 24.8% at slow, 11.4% at fast; on the cell of this commit 6.7% at tt,
       21% at slow, 13% at fast (runs loop-ttfast and loop-slow).
     - Row agreement_cycles, met at every corner after the loop bench's CPU cut (5.7% at tt, 12.5% at
       slow, 3.6% at fast, runs loopm-tt, loopm-slow and loopm-fast on commit 2a15ea5). The figure
       turns on the start that the bench's moves leave, and at fast the ten cycles held the phase, so
       the item stays open in the pending list as agreement-start.
   * - C6
     - The power row covers the analog blocks only; the logic, the code drivers and the decoupling are
       outside it.
     - moderate
     - The 100 pF decoupling is in the top cell, and the loop deck no longer carries its own. The row
       adds the supply of the analog blocks, the supply of the 22 port drivers and 2 reference buffers
       (measured on the logic's supply), and the control logic's flow estimate from a committed record,
       which the flow bench compares with its own estimate. Loop bench at tt on commit a38c055
       (schematic): 4.102 mW, of which 2.082 mW analog, 0.52 uW drivers and buffers, and 2.02 mW
       logic from an earlier record. The record now holds 1.976 mW, written by ``make logic-power``
       from flow run flowrun-d on commit f28fc90, whose sequencer stores its table without reset
       (2.549 mW before, from flow run flowrun on the RTL with the register ranges).
     - Rows power and power_stretch, project row logic_power_record.
   * - C7
     - The divider bench drives P, S and sync from ideal sources.
     - moderate
     - The divider bench drives P, S and sync through the loop deck's kit drivers (INVx1 from the
       logic's own supply, a {cwire} wire load on each port), with each sync source edge 7 ps early so
       that the release reaches the cells when it did before. At tt on the schematic the first div edge
       moved 0.2 to 0.4 ps and no code or row changed (runs c7/divider-before and c7/divider).
     - Rows divider_ratio and divider_powerup (run c7/divider at tt; slow and fast not run with the
       drivers); unit tests of the divider deck's drivers and sync timing. Both runs show seed 3 at tt,
       -40 C releasing one clk period late, by charge sharing in the third synchroniser stage (pending
       divider-force-end).
   * - C8
     - A target of 63 written in lock made every word read e of -23 or less and cost a calibrated entry;
       a gain of 0 opens the loop; table indices 12 to 15 alias entry 0.
     - serious
     - A target, gain or table index out of its range is refused like an out-of-range N, with pslverr
       and STATUS[11] and no change, in the RTL and its port alike. The ranges are in the register
       table of the control-logic notes.
     - Logic-bench cases loop_ranges and index_ranges (each bad value written in lock, lock held, no
       search, every entry kept); port tests of every refused value, replayed into the RTL.
   * - C9
     - The pending row ``agreement_*`` also covered agreement_tt, which is met, so its regression would
       leave CI green.
     - moderate
     - agreement_cycles is listed alone.
     - Row agreement_tt gates CI.
   * - C10
     - The clean-clone run took 4,119 s on 8 cores, about 355 CPU-minutes, which a machine of 2 cores
       cannot end within 120 minutes.
     - serious
     - Open: faults aimed at short benches and a shorter settling run. The flow now runs on eight
       threads, and its fault took 17 minutes in place of 29. The clean-clone run on commit 85bc8ca
       took 3,885 s and about 400 CPU-minutes of benches, 74.9 of them in the flow's run for the
       periods-in-ns fault. That fault now aims at synth_setup_slack, a bench that times the
       synthesised netlist at the flow's Liberty corners. On a patched copy it read -1.884 ns in 0.92
       CPU-minutes (run c10-synth-fault), and on the clean sources 0.1145 ns in 0.99 (run c10-synth).
       At tt the dco bench now takes 8.59 CPU-minutes in place of 10.06 and the range_hold bench 6.61
       in place of 8.37 (runs dco-before, dco-after, range_hold-before and range_hold-after, schematic),
       with shorter kick segments, two range checks a later seed and one transient a temperature in the
       range hold; the figures moved within the benches' own scatter (DCO notes, Bench CPU). The
       clean-clone run on commit bbb91fa took 2,743 s (2,377 s rows, 269 s faults) and about 300
       CPU-minutes (280.5 in the rows, about 19 in the faults), still above the 240 aimed at. That
       commit also ran the divider's power-up decks at an 8 ps step bound, which turned divider_powerup
       at slow, -40 C into 4 failures, so the bound stays at 4 ps (divider notes, Design failures).
       The clean-clone run on commit 6b5fb3d, with the bound at 4 ps, took 3,009 s and about 339
       CPU-minutes; a bench's CPU moves by 10 to 20% from run to run, so the dco and range_hold cuts
       are not yet seen in CI. A second round cut the loop bench's ten-cycle run (stop after the last
       cycle read, the unused behavioural oscillator idle, KLU), lifted the tdc bench's step bound in
       the quiet phases between its measurements, warmed the later dco and range_hold transients from
       the first one's state, and took the reset off the sequencer's table (14,739 cells in place of
       15,334, logic 1.976 mW in place of 2.549). The clean-clone run on commit ebcf308 took 2,574 s
       and about 282 CPU-minutes (263.9 in the rows, about 18 in the faults) against 2,916 s and about
       326 on commit ea2853c: loop 60.5 to 47.4, tdc 33.8 to 25.2, range_hold 22.6 to 16.7, flow 57.3
       to 52.5, model 20.7 to 17.7, settle 32.5 to 30.3, divider 39.1 to 36.6, dco 32.8 to 32.8. The
       divider bench kept its decks, since its only cut (a shorter hold, about 3%) moved the first
       divider edges at fast, -40 C and whether seed 3 releases late (divider notes).
     - Pending ci-time and settle-cpu. Row synth_setup_slack catches fault flow_period_ns.
   * - C11
     - At ff, 0.735 V near 60 C range 0's check code reads just under 5.75 GHz, the rule moves to range
       1, and its bottom runs above 3.0 GHz, so N = 12 would fail.
     - serious
     - Open: a range rule that checks both ends, held at temperatures between the ends.
     - Pending range-pick-between-ends.
   * - E1
     - The first regulator's 80 nV/rtHz at 1 MHz through the loop's error transfer gives about 14 ps
       rms, three times the jitter row.
     - serious
     - Open: a filtered reference and a larger input pair, under about 11 nV/rtHz times 12 GHz/V over
       the measured gain.
     - Pending rail-noise.
   * - E2
     - A 32-code step droops a 50 pF rail 0.85 mV within 2 ns, leaving f 16 to 32% short and k 15 to
       35% high.
     - serious
     - Open: fine fingers that steer current to a dummy node, or decoupling and loop sized to a
       fine-step row.
     - Pending rail-fine-step.
   * - E3
     - The set point's 35 mV spread uses the pass device's headroom at 0.665 V and moves f more than
       all four ranges span.
     - serious
     - Open: matched groups or a trim for about 10 mV one sigma.
     - Pending rail-setpoint-spread.
   * - E4
     - A quarter-tap sweep of the TDC over every seed and corner costs about 1,380 CPU-minutes.
     - serious
     - CI sweeps two windows of seed 1 at half a step (about 9 to 11 CPU-minutes a corner and
       temperature with the eight seeds' span runs); ``make tdc-sweep`` runs the quarter-step sweep of
       every seed and records its table. It ran once on commit fbc6596 (48 transients, 1,379
       CPU-minutes): no missing code in any run, the widest bin 1.3 to 2.2 mean bins (over 1.5 in 45
       runs) and the jump across zero over 4 codes in three runs, so the seed-1 windows understate the
       widest bin.
     - Rows of the tdc bench; the make target's table (TDC notes, Transfer); pending tdc_widest_bin and
       tdc_zero_jump.
   * - E5
     - With two-tap bins the fine steps of normalisation return to the same phases, and k times G runs
       0.75 to 1.22 of nominal at slow.
     - moderate
     - A creep code after each group of four fine steps, sized from the first two steps; the model
       cases at fast and slow with two-step bins, zero-lag words of 5 to 7 ones and the gain 30% either
       way hold k times G within 15% in the model bench.
     - Row norm_kg_cases; the two slow cases at gain 0.7, where k needs about 4 and meets its clamp,
       are strict expected failures in the unit tests.
   * - E6
     - One two-code bin is 17% of a 12-step start, so integer words cannot resolve 20% agreement.
     - moderate
     - The figure is the largest difference of phase in ps from edge times over the ten cycles, as a
       percentage of the start's distance from the lock lag.
     - Row agreement_cycles.
