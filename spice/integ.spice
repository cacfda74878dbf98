* Compensated CCCII+ integrator, the BP node of the filter

.subckt integ VDD VSS IN OUT VREF ISS ISSN CODE4 CODE3 CODE2 CODE1 CODE0

* P1: Y on IN, X on VREF, Z drives the node
xp1 VDD VSS IN VREF OUT ISS cccii_p

* negative resistance across the node, R0 bank at its X
xneg VDD VSS OUT NX ISSN negres
xbank NX VREF VSS CODE4 CODE3 CODE2 CODE1 CODE0 r0bank_bp

* r_s puts a zero on P1's output-mirror pole (about 210 MHz at code 8)
xrs OUT RS VSS rppd w=2u l=1.3u b=0
* 64.2 um square MIM, about 6.2 pF; sets code 8 near 5.15 MHz
xc RS VREF cap_cmim w=63.1u l=63.1u

* estimated wire loads
xwo OUT VSS cparasitic c=40f
xwn NX VSS cparasitic c=20f
xwr RS VSS cparasitic c=10f

.ends
