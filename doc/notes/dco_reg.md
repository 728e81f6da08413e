# DCO header regulator

The regulator (`dco_reg`) holds the DCO's header rail, `vhdr`, near 0.60 V from vdd. A PMOS pass
device of 2400 slvt fins feeds the rail, an error amplifier drives the pass device through a
current mirror, and the amplifier compares a divided copy of the rail with a reference made in
the block itself. The rail carries 50 pF of decoupling (times cscale). The header draws 3 to 5 mA,
so the pass device works with 65 mV or more across it at 0.665 V, which puts it in its linear
region at the low supply end.

The set point is 0.60 V at every process, so the DCO sees the rail that its revision plan is sized
for, and a 5 mA load still leaves the pass device out of dropout at 0.665 V and 125 C. The set point
follows the reference and the divider only, so it moves with process by under 4 mV, and with
mismatch by the amount in the results.

## Reference

The reference is a sum of two threshold differences between device flavours. The ASAP7 flavours
differ mainly in gate work function, so the gate-voltage difference of an rvt and an slvt device
at equal current density is nearly the same at every temperature and process (128 mV for NMOS,
118 mV for PMOS, within about 1 mV from -40 to 125 C in the model cards).

- The NMOS step is formed by an slvt follower (`Xrs_1` to `Xrs_5`) on the gate of the bias core's
  rvt diode (`Xb1_1` to `Xb1_4`). Its source, `b`, sits about 115 mV above vss. The follower runs at
  1.8 times the diode's density, which adds a small falling term that cancels the rising drift of
  the rest of the reference. Its drain is on the rail and not on vdd, because drain-induced barrier
  lowering otherwise moves `b` with the supply.
- The PMOS step is the input pair of the error amplifier itself: an rvt device on `b` against an
  slvt device on the divider tap `fb`. The pair is balanced when `fb` sits one PMOS flavour step
  above `b`, at about 0.233 V.

The divider (76 kOhm over 50 kOhm, with 1 pF across the upper resistor) sets the rail at 2.52
times `fb`. The capacitor takes the divider's noise off the rail above a few MHz. The bias core is
the threshold-difference core of `dco_bias`, scaled to 12.8 uA so that its noise reaches the
amplifier's current sources less, with the same start-up branch.

Every device whose threshold sets the set point or its drift (the rvt diode, the follower and its
sink, the input pair, the mirror load, the core mirror, the tail and the second stage) is built of
one-fin units, so that each fin draws its own threshold offset in a mismatch run.

## Error amplifier and pass device

The first stage is the PMOS pair (8 fins each, 26 uA tail) with an slvt NMOS mirror load, so the
pair keeps enough drain voltage at 125 C. The second stage is a common-source slvt device with a
PMOS current-source load at 26 uA, compensated by 4 pF in series with 5 kOhm from its output back to
the first stage. Its output drives an lvt device (`Ncs`) that sinks current from an slvt diode
(`Npd`), and the pass device mirrors that diode 300 to 1. The pass gate therefore follows vdd at
high frequency and the pass current is set by the amplifier.

Note that the reference follower puts a second, positive path from the rail into the amplifier
(through `b`, a few hundredths of a volt per volt against 0.40 V/V through the divider). The loop
must therefore be opened where both paths pass, at the gate of `Ncs`, and not at `fb`. Opened at
`fb`, the loop shows -180 degrees at DC although the closed loop is stable.

## Ports

| Port | Direction | Description |
|---|---|---|
| vhdr | out | regulated header rail, 0.60 V, 3 to 5 mA, 50 pF on chip |
| vdd | supply | 0.665 to 0.735 V |
| vss | supply | ground |

The unit cells `dco_reg_nrvt`, `dco_reg_nslvt`, `dco_reg_prvt` and `dco_reg_pslvt` (one fin each)
declare a threshold-offset parameter `dvt`, and `dco_reg_plvt4` and `dco_reg_nslvt4` (four one-fin
devices) declare `dvt1` to `dvt4`, so `ngspice.with_mismatch` draws one offset for every fin.
`dco_reg` itself declares none.

## Check

`make dco-reg` runs `checks/dco_reg.py`. At each process (tt, slow with rscale = cscale = 1.2,
fast with 0.8) and at the four box corners (-40 and 125 C, 0.665 and 0.735 V), the regulator is
loaded with 150 Ohm (4 mA) and measured as follows.

| Figure | How it is measured |
|---|---|
| set point | operating point of `vhdr` |
| iq | vdd current less the load current |
| line_dc | slope of a DC sweep of vdd over 10 mV |
| line_250M | AC magnitude from vdd to `vhdr` at 250 MHz |
| loop gain, unity-gain frequency, phase margin | AC with a 0 V test source between the amplifier output and the gate of `Ncs` |
| step, settling, overshoot | a 40 uA current step on and off (10 ps edges), time until the rail stays within 1 mV and 0.1 mV of its new level, and the rebound past the final level as a fraction of the first excursion |
| start-up | vdd ramp from 0 V in 1 us, time until the rail stays within 1 mV of its set point |
| dropout supply | DC sweep of vdd from 0.5 V at a 5 mA load, lowest supply above which the rail stays within 1 mV of its value at the corner's supply |
| noise | `.noise` at `vhdr`, interpolated at 100 kHz, 1 MHz, 10 MHz and 100 MHz |

It then draws eight mismatch samples (sigma 15 mV a device, and every matched device is one fin;
seeds 1 to 8) at tt and takes their set points at the four corners, and 32 samples (seeds 1 to 32)
at tt, 27 C, 0.7 V for the spread. Last, it runs the present DCO (`cells/dco.sp` with `dco_bias`)
with its `vdd` port and its kit code drivers on `vhdr` at fast, -40 C, 0.735 V, where the header
current is largest, steps the fine code from 128 to 160 after 120 ns and measures the rail. This
DCO is a stand-in for the revised header, which draws the same kind of current from the rail, and
its decoder gates run from the rail in this run only.

## Results

All figures below come from one run of `make dco-reg` (`checks/dco_reg.py`) on commit 8c5518f:
schematic, nominal devices unless stated, ASAP7 model cards through ngspice, 150 Ohm load. The run
took 13.1 CPU minutes, about half of them in the stand-in DCO run.

| Figure | tt | slow | fast |
|---|---|---|---|
| set point, mean of the box (V) | 0.6021 | 0.6037 | 0.6001 |
| set point spread over temperature, worst supply (mV) | 1.5 | 3.1 | 0.9 |
| set point spread over supply, worst temperature (mV) | 0.8 | 0.6 | 0.9 |
| line sensitivity at DC, worst corner (V/V) | 0.014 | 0.018 | 0.022 |
| line sensitivity at 250 MHz, worst corner (V/V) | 0.51 | 0.49 | 0.52 |
| DC loop gain | 47 to 1226 | 42 to 1363 | 51 to 1068 |
| unity-gain frequency (MHz) | 6.9 to 267 | 2.4 to 212 | 21 to 333 |
| phase margin, worst corner (degrees) | 72 | 76 | 67 |
| rail shift for the 40 uA step (uV) | -4 to -28 | -8 to -65 | -3 to -18 |
| settling of the 40 uA step to 1 mV (ns) | 0 | 0 | 0 |
| settling of the 40 uA step to 0.1 mV, worst (ns) | 123 | 164 | 74 |
| step overshoot, worst (fraction of the dip) | 0.002 | 0.006 | 0.000 |
| start-up from the start of the ramp, worst (us) | 1.78 | 2.08 | 1.45 |
| regulator supply current (uA) | 114 to 150 | 99 to 130 | 138 to 187 |
| dropout supply at 5 mA, worst (V) | 0.636 | 0.641 | 0.632 |
| noise at 100 kHz, worst (nV/rtHz) | 121 | 141 | 102 |
| noise at 1 MHz, worst (nV/rtHz) | 80 | 79 | 77 |
| noise at 10 MHz, worst (nV/rtHz) | 29 | 29 | 30 |
| noise at 100 MHz, worst (nV/rtHz) | 26 | 25 | 26 |

The 40 uA step never moves the rail by 1 mV, so the settling time to 1 mV is zero at every corner.
The dropout margin at 0.665 V and 5 mA is 24 mV at slow, 125 C, and 29 mV or more elsewhere. The
supply rejection is at least 45 times at DC but only about 2 times at 250 MHz. At 65 mV across it
the pass device has 13 to 40 Ohm of output resistance, against 12.7 Ohm of the 50 pF at 250 MHz, so
the rejection at that frequency is set by the capacitor and not by the loop. About 250 pF would be
needed for 0.1 V/V. Rail noise reaches the DCO at about 12 GHz/V, so 25 nV/rtHz from 3.5 to
100 MHz alone gives roughly 4 ps rms at 5.75 GHz (an estimate from the figures above, not a loop
run). You must take the noise densities into the loop model's budget before the block is used.

The 32 mismatch samples at tt, 27 C (15 mV a fin) set the rail between 0.523 and 0.686 V, 35 mV
one sigma, in line with the sum of each unit's sensitivity (42 mV). Within each of the eight samples
taken at the box corners the set point moves by 1.9 to 9.4 mV over temperature (three of eight
above 5 mV) and by 0.6 to 2.0 mV over supply. The pass device needs 34 to 36 mV at 5 mA and 125 C,
so a sample set more than about 25 mV high is out of regulation at 0.665 V, and at one sigma up
the rail has no dropout margin left.

Under the stand-in DCO (fast, -40 C, 0.735 V, range 1, band 40) the rail sits at 0.60011 V, 0.33 mV
from its set point under the resistor, with 1.88 mV peak to peak of ripple at the ring frequency.
The DCO draws 2.54 mA from the rail and runs at 3.55 GHz, since the present ring is sized for the
full supply. The 32-code fine step (35 uA) dips the period-averaged rail by 0.40 mV below its trend,
so it stays within 1 mV throughout.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| A reference of a gate voltage plus a PTAT step drifted 6 mV more at slow than at fast over temperature | The slope of the gate voltage at a PTAT current follows the subthreshold slope, which differs between the process cards | A sum of flavour threshold differences, whose drift is the same at every process |
| The first threshold-difference stack settled with `b` starved of current | Two mirrors of 3 I fed and drained the same node, so its voltage floated to where their errors met | The PMOS step moved into the amplifier's input pair, so every node has one current source |
| The rail moved 45 mV over the supply range at 125 C | A one-stage amplifier of gain 8 against a pass gate that must swing 0.2 V between linear and saturated operation | A second gain stage |
| The set point rose 10 mV from -40 to 125 C | The stacked PMOS input pair and lvt loads left the pair under 0.12 V of drain voltage at 125 C | Single input devices and slvt loads |
| The loop oscillated at -40 C and 0.735 V (phase margin -26 degrees) | In saturation the pass device's gain rises and the output pole falls to about 20 MHz, past the 32 MHz compensation zero | The zero moved to 8 MHz (then 5 kOhm with 4 pF after the stage current grew) |
| The rail fell out of regulation at 0.665 V, 5 mA, slow, 125 C | 900 pass fins needed the gate below its reach | 2400 fins |
| The rail started in 4 us and oscillated while the bias rose | A 1 MOhm, 1 pF filter on the amplifier's current-source gate kept them off during the ramp | The filter was removed |
| A 500 kOhm, 10 pF filter on `b` delayed the start by 5 us, and at 100 kOhm, 1 pF it added in-band noise | The resistor's own noise, and the reference noise it filtered was not the largest source | The filter was removed |
| Rail noise of 30 to 70 nV/rtHz at 10 and 100 MHz | The bias core's PMOS diode and resistor modulate the second stage's current source, and the second stage's own noise reaches the pass gate | The core was scaled by eight (12.8 uA) and the second stage doubled, which took the fast, -40 C, 0.735 V corner from 31 and 72 to 22 and 17 nV/rtHz |
| Halving the compensation resistor (with twice the capacitor) to cut its noise raised the rail noise at 10 MHz | The loop's bandwidth fell, so less of the amplifier's noise was corrected | Kept at 5 kOhm and 4 pF |
| The set point spreads by about 35 mV (one sigma) over mismatch samples | Six groups of matched devices each add 15 to 20 mV to the rail at 15 mV a fin, and one-fin units did not narrow it | Open: the set point needs a trim or devices of many more fins |
| Mismatch samples drifted up to 16 mV over temperature | Offsets in the single-device core mirror, tail and second stage move the core current and the stage balance with temperature | Those devices were built of one-fin units too, which brought the worst of eight samples to 9.4 mV; still open |
| The rail under the DCO collapsed in the first nanoseconds | With `uic`, the BSIM-CMG charges start from 0 V, so vdd's step at t = 0 threw the pass gate to 1.13 V despite its `.ic` | The run waits 120 ns for the regulator to recover before the fine step |
| ngspice DC sweeps and operating points failed at some corners | The loop's gain | Iteration limits of 500, a `.nodeset` near the regulated state, and in the loop-gain run a 1 TOhm shunt on every node (it spoils branch currents, so no other run has it) |
