* Abalune: tunable 5 MHz CCCII band-pass filter, top level

.subckt abalune VDD VSS VIN VOUT VREF IREF CODE4 CODE3 CODE2 CODE1 CODE0

* bias: I_SS copies for P1, P3, N and the two negres, I_B, DC sinks
xbias VDD VSS IREF CODE4 CODE3 CODE2 CODE1 CODE0 ISS1 ISS2 ISS3 ISS4 ISS5 IB VIN BP LP PDB PD HOLD HOLDB bmirror

* power-down at code 0: deglitched detect, BP and LP held at VREF, VOUT parked at VSS
xzero VDD VSS CODE4 CODE3 CODE2 CODE1 CODE0 PD PDB czdet
xhbp BP VREF HOLD HOLDB VDD VSS pdswitch
xhlp LP VREF HOLD HOLDB VDD VSS pdswitch

* quiet supply of the isolated wells' rings: VDD through 200 kOhm and 5 pF
xrq VDD VSS VQ ringq

* integrators
xbp VDD VSS VIN BP VREF ISS1 ISS4 CODE4 CODE3 CODE2 CODE1 CODE0 VQ integ
xlp VDD VSS BP LP BP VREF ISS3 ISS5 CODE4 CODE3 CODE2 CODE1 CODE0 VQ integn

* P3 closes the loop from LP back onto BP
xp3 VDD VSS LP VREF BP ISS2 VQ cccii_p

* output buffer
xbuf VDD VSS BP VOUT IB PD PDB sfbuf

* R_B gives VIN its DC path to VREF: about 25 kOhm, R_B (C0 + Cm) within 5 us
xrb VIN VREF VSS rppd w=1u l=96u b=0

* estimated wire loads
xwi VIN VSS cparasitic c=30f
xwb BP VSS cparasitic c=60f
xwl LP VSS cparasitic c=40f

.ends
