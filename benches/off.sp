Abalune power-down: supply current at code 0 and wake-up to the code nearest 5 MHz

.param code=8
.param tone=0
.param asleep=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* HOST
* The filter's VDD is vdd alone. IREF comes from the host's own supply, so the reference
* current that the diode keeps carrying in power-down is counted apart.
vdd vdd 0 {vdd}
vhost host 0 {vdd}
vref vrefsrc 0 {vdd/2}
rref vrefsrc vref 100
cref vref 0 10n
iref host iref 10u
rir host iref 10meg

* OFF CURRENT
* The search for the code nearest 5 MHz runs on this copy, which then steps to code 0 at 1 us.
vsource source 0 dc {vdd/2} ac 1 sin({vdd/2} {tone} 5meg 0 0 0)
rsource source vin 1k
vcode0 code0src 0 pwl(0 {vdd*bit0} 1u {vdd*bit0} 1.001u 0)
vcode1 code1src 0 pwl(0 {vdd*bit1} 1u {vdd*bit1} 1.001u 0)
vcode2 code2src 0 pwl(0 {vdd*bit2} 1u {vdd*bit2} 1.001u 0)
vcode3 code3src 0 pwl(0 {vdd*bit3} 1u {vdd*bit3} 1.001u 0)
vcode4 code4src 0 pwl(0 {vdd*bit4} 1u {vdd*bit4} 1.001u 0)
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

* WAKE-UP
* Two more copies sit in power-down with BP and LP at a rail (.ic) and wake at 20 ns under a
* 5 MHz tone. Each has its own VREF, IREF and code lines, so neither loads the other. They stay
* at the code (asleep = 0) while the code search runs, because operating points in power-down,
* where most nodes carry only leakage, are slow to converge.
.subckt wakerig vdd host vout
vref vrefsrc 0 {vdd/2}
rref vrefsrc vref 100
cref vref 0 10n
iref host iref 10u
rir host iref 10meg
vsource source 0 dc {vdd/2} sin({vdd/2} {tone} 5meg 0 0 0)
rsource source vin 1k
vcode0 code0src 0 pwl(0 {vdd*bit0*(1-asleep)} 20n {vdd*bit0*(1-asleep)} 21n {vdd*bit0})
vcode1 code1src 0 pwl(0 {vdd*bit1*(1-asleep)} 20n {vdd*bit1*(1-asleep)} 21n {vdd*bit1})
vcode2 code2src 0 pwl(0 {vdd*bit2*(1-asleep)} 20n {vdd*bit2*(1-asleep)} 21n {vdd*bit2})
vcode3 code3src 0 pwl(0 {vdd*bit3*(1-asleep)} 20n {vdd*bit3*(1-asleep)} 21n {vdd*bit3})
vcode4 code4src 0 pwl(0 {vdd*bit4*(1-asleep)} 20n {vdd*bit4*(1-asleep)} 21n {vdd*bit4})
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p
.ends
xhigh vddwake host vhigh wakerig
xlow vddwake host vlow wakerig
vddwake vddwake 0 {vdd}
.ic v(xhigh.xdut.bp)={vdd} v(xhigh.xdut.lp)={vdd} v(xlow.xdut.bp)=0 v(xlow.xdut.lp)=0

.control
set num_threads=1
.include nearest.inc

* WAKE-UP UNDER A 5 MHZ TONE
alterparam code = $&nearest_code
alterparam tone = 0.05
alterparam asleep = 1
reset
save vhigh vlow
tran 1n 4u 0 1n
write off.raw v(vhigh) v(vlow)
destroy all

* SUPPLY CURRENT AFTER 90 US AT CODE 0
* Diode nodes that lose their current discharge through subthreshold conduction, so the
* current still falls as 1/t after 100 us and the figure is an upper bound.
alterparam tone = 0
alterparam asleep = 0
reset
save vdd#branch xdut.pd
tran 10n 100u 0 200n
let pd_delay_ns = -1
meas tran pd_rise when v(xdut.pd)=1.5 rise=1
let pd_delay_ns = 1e9 * (pd_rise - 1u)
echo "pd_delay_ns = $&pd_delay_ns"
let off_a = 1
meas tran off_a avg vdd#branch from=90u to=100u
if off_a = 1
  echo "Error: no supply current at code 0"
end
let off_ua = -1e6 * off_a
echo "off_ua = $&off_ua"
.endc
