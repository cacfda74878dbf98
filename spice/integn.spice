* Compensated CCCII- integrator, the LP node of the filter

.subckt integn VDD VSS IN OUT OUTB VREF ISS ISSN CODE4 CODE3 CODE2 CODE1 CODE0 VQ

* N: Y on IN, X on VREF, ZA drives the node, ZB (half) goes back to BP
xn VDD VSS IN VREF OUT OUTB ISS VQ cccii_n

* negative resistance across the node, its own R0 bank
xneg VDD VSS OUT NX ISSN VQ negres
xbank NX VREF VSS CODE4 CODE3 CODE2 CODE1 CODE0 r0bank_lp

* MIM as in integ; N has two mirror poles in cascade, so its zero is the larger
xc OUT RS cap_cmim w=63.1u l=63.1u
xrz VSS RS VREF ISS rzero_lp

* estimated wire loads
xwo OUT VSS cparasitic c=40f
xwn NX VSS cparasitic c=20f
xwr RS VSS cparasitic c=10f

.ends
