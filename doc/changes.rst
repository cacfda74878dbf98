Changes from the original circuit
=================================

The integrator is the compensated voltage-mode integrator of "On the Frequency
Compensation of Some Electronic Functions Using Translinear Conveyors" (Fabre,
Zouaou-Abouda), Sections II.2, V.2 and VI.1. That circuit runs from +-3.3 V in a 0.8 um
process with ideal bias currents. We carried it to one 3.0-3.6 V supply on IHP SG13G2 and
built a whole filter around it. Each change and its reason is listed below.

Supply and reference
--------------------

- One supply of 3.0 to 3.6 V replaces +-3.3 V. Every signal is a voltage about VREF, a pin
  driven by the host at VDD/2, and every X port of a signal conveyor returns to VREF.
- The NMOS pair of the translinear loop (M1, M2) sits in isolated p-wells with each body
  on its own source. With bodies on VSS the top stack would carry about 0.35 V of body
  effect and VREF would have to move below mid-rail (see case 1 of the second review in
  ``design_review.rst``). The PMOS pair (M3, M4) sits in its own n-wells tied to source.
- Only sg13_hv devices are used, because the 1.2 V core devices cannot stand 3.6 V.

Bias
----

- I_SS comes from a 5-bit binary mirror (``bmirror``) fed by a 10 uA IREF, with a unit of
  1 uA, in place of an ideal current source. Five matched copies feed P1, P3, N and the two
  negative-resistance conveyors.
- Offset legs shape the code map. Moderate inversion makes the centre frequency rise
  faster than sqrt(code) at the low end. About 0.28 unit is added for every code but 0, and
  0.5 unit more from code 2 up. Bit 0 weighs 1.235 units and bit 4 15.75, so I_SS is
  1.235 b0 + 2 b1 + 4 b2 + 8 b3 + 15.75 b4 + 0.79 uA from code 2 up and 1.51 uA at code 1.
  This brings codes 2, 8 and 18 to 2.51, 5.02 and 7.64 MHz at typical with code 31 at
  7.78 MHz at the slow hot corner, while code 1 stays under 2.5 MHz at the fast cold corner
  and the model's least code step stays at 0.95% or more. The offsets centre code 2, whose
  mismatch spread is the widest, and the bit-4 weight brings code 18 down without taking
  current from code 31.
- The code legs are 8 um x 16 um unit fingers and the conveyors' bias mirrors use L = 4 um,
  for matching. The loop and output mirrors keep L = 1 um for speed.

Offsets
-------

- DC sinks (legs of ``bmirror`` that track I_SS) take the systematic Y-input offset
  currents at VIN, BP and LP in place of the shunt R_off of the original. A shunt resistor
  would lower G0 and raise the low corner of the integrator.
- R_B (rppd, about 25 kOhm) from VIN to VREF gives the DC-open transducer input its bias.
  It is sized from the transducer's C0 so that R_B (C0 + Cm) stays within 5 us.

Compensation
------------

- The negative-resistance conveyor (``negres``) has its Z output mirrors scaled to 1/8, so
  R_neg = -8 (Rx + R0). The original used a full-size Z output and R0 = 50 kOhm at a fixed
  bias. Scaling by 1/8 keeps R0 eight times smaller and the capacitance of the R0 bank 64
  times smaller as seen from the node, which would otherwise give the node a negative
  conductance at f0.
- R0 is a bank of five rppd segments with conductances 1, 2, 4, 8 and 16 units, switched
  by the code bits through hv NMOS switches at the X end. Rz falls as I_SS rises, so R0
  follows the code and the compensation tracks the tuning. Each integrating node has its
  own bank (``r0bank_bp``, ``r0bank_lp``), because the two nodes carry different loads.
- r_s in series with C puts a zero on the output-mirror pole, as in the original. Here it
  is a PMOS in triode (``rzero``) between the MIM's bottom plate and VREF, with its gate set
  by a diode that carries a quarter of I_SS. Its resistance then falls as 1/sqrt(I_SS), as
  Rx does, so the phase lead at the unity-gain frequency stays the same at every code. A fixed
  rppd r_s nulls the mirror-pole lag at one code only. The inverting integrator has two
  mirror poles in cascade, so its triode is narrower.

Filter
------

- The original is a single integrator. Abalune is a two-integrator loop with a CCCII-
  (cross-coupled mirrors, outputs ZA = -i_x and ZB = -i_x/2) that sets Q = 2, and a PMOS
  source follower that drives the 2 pF output.
- C is a MIM capacitor of about 6.0 pF (63.1 um square) on each node, chosen so that code 31
  still reaches 7.78 MHz at the slow hot corner, with code 8 near 5.0 MHz at typical. Its top
  plate is on the integrating node.

Power-down
----------

- The original has no power-down. Code 0 powers Abalune down: a code-zero detect
  (``czdet``, a ratioed NOR whose weak load charges a 0.2 pF MOS capacitor, so PD rises only
  after about 100 ns of 00000) opens the I_B reference, clamps sfbuf's bias off and parks
  VOUT at VSS, and two transmission gates (``pdswitch``) hold BP and LP at VREF. The code legs
  already stop I_SS and the DC sinks at code 0. The reference diode keeps carrying the IREF
  that the host forces in.

Wake-up and power-down clamps
-----------------------------

- In power-down bmirror holds SUM at VDD (MCS) and the copies' diodes and the sink diode at
  VSS (MZ1 to MZ5, MZD), so the current falls under 1 uA within a few us.
- On waking, a timer that one unit leg discharges gives a boost of tens of uA (MBA, 12 um x 1 um off the IREF gate) into SUM for
  about 0.3 us and keeps the hold on BP and LP for about 0.6 us. The hold switches take HOLD
  and HOLDB from bmirror, not PD and PDB.

Supply rejection
----------------

- The original runs from split supplies with ideal bias and says nothing of supply rejection.
  Here each conveyor's bias PMOS M9/M10 are 54 um (half the first choice) and P9 has a 7 pF
  gate capacitor to VDD (MC9), so P9 follows VDD at f0 and M10 puts less supply current into
  G1. A 40 fF MIM from VDD to D4 (CC4) cancels most of what is left of M10's path and the Z
  mirror's, through the NMOS half of the Z mirror.
- The rings of the isolated p-wells sit on VQ, VDD through 200 kOhm and 5 pF (``ringq``), not
  on VDD. VDD must then rise in 10 us or more.
- sfbuf's I_B gate has a 10 pF gate capacitor to VDD (MCB).

Device range
------------

- Every sg13_hv finger is at most 10 um wide and every channel at most 10 um long, the range
  of the kit's models. Wide devices are drawn as more fingers at the same W and L, and
  bmirror's 16 um channels (the reference diode, the code and offset legs, the I_B
  reference) as two 8 um devices in series on one gate.
