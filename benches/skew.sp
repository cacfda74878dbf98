Abalune code step from 8 to 7 under a 5 MHz tone, with the bits together and skewed through 00000

.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* One copy steps cleanly at 1.5 us. In the other, bit 3 falls at 1.5 us and bits 0 to 2 rise
* 5 ns later, so the code reads 00000 for 5 ns.
.subckt steprig vdd vout params: rise=1.5u
vref vrefsrc 0 {vdd/2}
rref vrefsrc vref 100
cref vref 0 10n
iref vdd iref 10u
rir vdd iref 10meg
vsource source 0 dc {vdd/2} sin({vdd/2} 0.05 5meg 0 0 0)
rsource source vin 1k
vcode0 code0src 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
vcode1 code1src 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
vcode2 code2src 0 pwl(0 0 {rise} 0 {rise + 1n} {vdd})
vcode3 code3src 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0)
vcode4 code4src 0 0
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p
.ends
vdd vdd 0 {vdd}
xclean vdd vclean steprig rise=1.5u
xskew vdd vskew steprig rise=1.505u

.control
set num_threads=1
save vclean vskew
tran 1n 3.5u 0 1n
write skew.raw v(vclean) v(vskew)
.endc
