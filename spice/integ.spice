* Compensated CCCII+ integrator, the BP node of the filter

.subckt integ VDD VSS IN OUT VREF ISS ISSN CODE4 CODE3 CODE2 CODE1 CODE0 VQ

* P1: Y on IN, X on VREF, Z drives the node
xp1 VDD VSS IN VREF OUT ISS VQ cccii_p

* negative resistance across the node, R0 bank at its X
xneg VDD VSS OUT NX ISSN VQ negres
xbank NX VREF VSS CODE4 CODE3 CODE2 CODE1 CODE0 r0bank_bp

* 63.1 um square MIM, about 6.0 pF, top plate on the node; code 31 at 7.78 MHz at ss_hot
xc OUT RS cap_cmim w=63.1u l=63.1u

* triode zero under the MIM, tracking Rx over codes
xrz VSS RS VREF ISS rzero_bp

* estimated wire loads
xwo OUT VSS cparasitic c=40f
xwn NX VSS cparasitic c=20f
xwr RS VSS cparasitic c=10f

.ends
