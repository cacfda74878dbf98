# Wake-up at low codes and the current after power-down

## What failed
At code 1 the filter took 3.75, 4.52 and 3.29 us (tt, ss_hot, ff_cold) to come within 1 dB of
its steady output after code 0, against 2 us. Five microseconds after the step to code 0 the
supply current was still 3.3 uA at tt and 3.8 uA at ss_hot, falling as 1/t, so `off_current`
met its 1 uA only because it was measured 90 to 100 us after the step.

## Cause
bmirror's SUM node, the gates of seven 52 um x 8 um PMOS, slewed from VDD on the code's own
current (1.75 uA at code 1), and behind it each conveyor's ISS diode and P9, whose 7 pF bypass
MC9 inverts as P9 falls. The integrators were released at once, so BP and LP took the bias
chain's imbalance while it settled and then rang down at Q = 2. In power-down SUM and the
sink diode discharged by subthreshold conduction, so the copies kept a 1/t tail of current.

## Attempts
Each on the schematic at tt, code 2 (2.48 MHz) under a 2.5 MHz tone, wake-up measured from BP and
LP at VDD, at VSS and at VREF.
1. A boost of 16 uA into SUM for about 0.35 us, timed by a capacitor that one unit leg discharges
   after PDB rises: 1.64 to 1.84 us. SUM undershot by 0.19 V and BP and LP swung to 3 V as the
   conveyors came up unevenly.
2. The same timer also holds BP and LP at VREF (the power-down switches driven by HOLD, not PD):
   1.68 to 1.92 us with a 0.15 us hold, 1.84 to 2.04 us with 0.5 us. P9 now lagged, because the
   boost ended before MC9 was charged.
3. A boost from a short device off the IREF gate (12 um x 1 um, about 24 uA by its W/L against
   the 1 uA unit leg, not measured), ended by a high-threshold
   inverter at about 0.3 us, with the hold ended by a second inverter at about 0.6 us: 1.44 to
   1.84 us. Power-down switches four times wider made the rail starts worse (2.24 us), so they
   stay as they were.

## Fix
Attempt 3 with SUM clamped to VDD by MCS in power-down, and the copies' diodes ISS1 to ISS5 and
the sink diode SD clamped to VSS (MZ1 to MZ5, MZD). The clamps take the current 5 to 6 us after
the step from 2.41 uA to 0.54 to 0.77 uA over the five corners (schematic, code nearest 5 MHz).

## The wake-up bench
With the clamp on SUM the operating point in power-down stopped converging at ss_cold (gmin and
source stepping both failed), with or without the `.ic` on BP and LP, and it converged again
without MCS. Every bias node of the conveyors then carries no current at all. The wake-up copy
therefore takes its operating point at the code, steps to code 0 at 5 ns and wakes at 3 us,
with BP and LP held at VREF. A start with BP and LP at a rail is not simulated. In the
`.ci/run` of commit 3dbdff3 the code nearest 2.5 MHz woke in 1.08 to 1.64 us over the five
corners, the code nearest 5 MHz in 0.82 to 1.12 us and code 31 in 0.61 to 0.83 us, and the
current 5 to 6 us after the step read 0.39 to 0.60 uA.

## A fault that could not be read
The same run planted the boost fault (MBS's gate on VSS). At ff_cold the code nearest 2.5 MHz
had not settled by the end of its 7 us record, so the row gave no figure there and signoff
could not count the fault as caught. That copy now runs for 9 us; with the fault it reads
4.48 us at ff_cold and 2.88 us at tt.
