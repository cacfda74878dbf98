Abalune supply ramp at the data sheet's fastest rise, 10 us: forward bias of the isolated wells' rings

* The rings of the conveyors' isolated p-wells sit on VQ, VDD through about 1 us of RC
* (ringq). On a fast rise VQ lags while the p-wells follow VREF and the nodes of the filter, so a
* ring-to-p-well junction could conduct into the substrate. The figure is the most that any of
* those p-wells (VIN, VREF, BP, LP and both NX) rises above VQ during and after the ramp.

.param code=8
.param rise=10u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice
.include ../tests/fixtures/bvd_5mhz.spice

* SUPPLY RAMP, THE HOST'S REFERENCE, BIAS CURRENT AND CODE BITS WITH IT
vdd vdd 0 pwl(0 0 {rise} {vdd})
vref vrefsrc 0 pwl(0 0 {rise} {vdd/2})
rref vrefsrc vref 100
cref vref 0 10n
iref vdd iref pwl(0 0 {rise} 10u)
rir vdd iref 10meg
vcode0 code0src 0 pwl(0 0 {rise} {vdd*bit0})
vcode1 code1src 0 pwl(0 0 {rise} {vdd*bit1})
vcode2 code2src 0 pwl(0 0 {rise} {vdd*bit2})
vcode3 code3src 0 pwl(0 0 {rise} {vdd*bit3})
vcode4 code4src 0 pwl(0 0 {rise} {vdd*bit4})
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k

* TRANSDUCER AT REST
vburst motional 0 0
rm motional rmcm {bvd_rm}
lm rmcm lmcm {bvd_lm}
cm lmcm vin {bvd_cm}
c0 vin 0 {bvd_c0}

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1
save vdd vin vref xdut.bp xdut.lp xdut.xbp.nx xdut.xlp.nx xdut.vq
tran 10n 16u uic

* each p-well against the rings, the largest rise above them
let ramp_fwd_mv = -1e30
foreach node vin vref xdut.bp xdut.lp xdut.xbp.nx xdut.xlp.nx
  let above = 1000 * (v($node) - v(xdut.vq))
  let peak = vecmax(above)
  if peak > ramp_fwd_mv
    let ramp_fwd_mv = peak
  end
end
let vq_end = v(xdut.vq)[length(v(xdut.vq)) - 1]
let vdd_end = v(vdd)[length(v(vdd)) - 1]
if length(v(xdut.vq)) < 10 or vdd_end - vq_end > 0.05
  echo "Error: VQ has not reached VDD by the end of the run"
end
echo "ramp_fwd_mv = $&ramp_fwd_mv"
.endc
