# Code 0 left a third of the supply current on

## What failed
Code 0 was meant to turn the filter off, but at tt it drew 124 uA from VDD against 398 uA at
code 8, and BP, LP and VOUT had no DC path while the conveyors were off.

## Cause
The code switches open every code leg, so the five I_SS copies and the DC sinks stop, but
sfbuf's 100 uA bias, the 10 uA reference of I_B (MIB into MB1) and the host's IREF, which
the bench took from VDD, ignored the code. With I_SS at zero, the 6 pF integrating nodes were
held by junction leakage alone.

## Fix
- A code-zero detect (`czdet`) makes PD and PDB. MIS opens the I_B branch in bmirror, MC in
  sfbuf pulls IB to VDD so MB1 and MB2 are fully off, and MK parks VOUT at VSS.
- Two transmission gates (`pdswitch`) hold BP and LP at VREF in power-down.
- MR keeps carrying the host's IREF, because the host forces that current in. The `off`
  bench takes IREF from a supply of its own, so the figure is the filter's VDD current.
- The diode nodes left without current discharge by subthreshold conduction, so the current
  still falls as 1/t after entering power-down (0.46 uA at 20 us, 0.16 uA at 50 us and
  0.08 uA at 100 us at tt in the first trial). The off bench measures 90 to 100 us after the
  step, which bounds the settled current from above.
