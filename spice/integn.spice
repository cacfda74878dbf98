* Compensated CCCII- integrator, the LP node of the filter

.subckt integn VDD VSS IN OUT OUTB VREF ISS ISSN CODE4 CODE3 CODE2 CODE1 CODE0

* N: Y on IN, X on VREF, ZA drives the node, ZB (half) goes back to BP
xn VDD VSS IN VREF OUT OUTB ISS cccii_n

* negative resistance across the node, its own R0 bank
xneg VDD VSS OUT NX ISSN negres
xbank NX VREF VSS CODE4 CODE3 CODE2 CODE1 CODE0 r0bank_lp

* N has two mirror poles in cascade, so its r_s is about twice that of integ
xrs OUT RS VSS rppd w=2u l=2.6u b=0
xc RS VREF cap_cmim w=63.1u l=63.1u

* estimated wire loads
xwo OUT VSS cparasitic c=40f
xwn NX VSS cparasitic c=20f
xwr RS VSS cparasitic c=10f

.ends
