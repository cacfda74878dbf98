Abalune BP integrator alone, loaded as in the filter

.param code=8
.include supply.inc
.include ../spice/integ.spice

* TEST SOURCE
vsource source 0 dc {vdd/2} ac 1
rsource source in 1k

* BIAS
* SNKIN and SNKBP sit on their nodes as in the filter, and SNKLP, with no LP here, on VDD.
xbias vdd 0 iref code4 code3 code2 code1 code0 iss1 iss2 iss3 iss4 iss5 ib in out vdd vdd 0 hold holdb bmirror

* quiet ring supply as in the filter
xrq vdd 0 vq ringq
xdut vdd 0 in out vref iss1 iss4 code4 code3 code2 code1 code0 vq integ

* NEXT STAGE LOADS
* The loads sit on their own ideal copy of VREF. On the 100 Ohm VREF their X, ZA and ZB
* currents would move VREF and, through P1, inject into OUT, which the filter does not do.
vrefload refload 0 {vdd/2}
xyload vdd 0 out refload refload refload iss3 vq cccii_n
xzbload vdd 0 refload refload refload out iss5 vq cccii_n
xzload vdd 0 refload refload out iss2 vq cccii_p
xbuf vdd 0 out vout ib 0 vdd sfbuf
xhold out vref 0 vdd vdd 0 pdswitch
cload vout 0 2p

* The inductor holds OUT at VREF for the operating point and is 628 MOhm at 100 Hz.
* It is one megahenry, so 1e6 and never 1M, which ngspice reads as milli.
lhold out vref 1e6

.control
set num_threads=1
save in out
ac dec 50 100 1g
write integ.raw v(in) v(out)
.endc
