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
     - Nothing yet. The bandwidth and peaking rows need the loop model, which is not built.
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
       The model's relock with random start phases is not built.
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
       (worst 7.5%) and ``tests/rtl/tb_normalise.sv``. Model cases at fine codes 5 and 250 are not built.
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
     - In lock, when the fine code comes within 16 codes of a rail, the band moves one step with the
       fine code offset by the stored band step, with the loop closed.
     - Testbench case drift (the DCO slowed 8% and restored in lock), held by the rows
       review_drift_lock (no lock drop) and review_drift_error (abs(e) at most 6) of the ``ctrl``
       bench; its run of 2026-12-21 gives no drop and a peak of 4. Temperature and supply ramps in the
       logic bench around the model are not built.
   * - S2
     - The range is chosen once at start-up, but a range chosen at one temperature or supply may not
       cover 3.0 to 5.75 GHz at another.
     - serious
     - None yet. ``make dco-range-hold`` shows that no range margin holds at the fast process: the best
       leaves the bottom 13% short of 3.0 GHz with 32 spare codes, and the margin of 3 bands leaves the
       top 12% short at tt.
     - ``make dco-range-hold`` (recorded in the DCO notes); listed as open.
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
     - None yet. A regulated or filtered header supply is the likely fix.
     - Nothing yet; listed as open (dco-supply-pushing).
   * - F3
     - The 2-fin devices of the bias core set most of the header noise: about -88 dBc/Hz at 1 MHz
       from bias, header and DAC alone, close to the whole DCO budget of the plan.
     - minor
     - None yet. Filtering the header gate node, or driving the gates from a rail, removes most of it.
     - Nothing yet; listed as open (dco-bias-noise). The jitter row needs the loop model.
