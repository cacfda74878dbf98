Abalune start-up with VREF, IREF and the code up 10 us before a 10 us VDD ramp

.param code=8
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice
.include ../tests/fixtures/bvd_5mhz.spice

* SUPPLY RAMP, 10 US LATE
vdd vdd 0 pwl(0 0 10u 0 20u {vdd})

* REFERENCE AND BIAS CURRENT FROM T = 0
* They ramp over 1 us, because a step at t = 0 stalls the time step at ff_hot.
* vrefpin reads the current into the VREF pin alone, without that of the 10 nF.
vref vrefsrc 0 pwl(0 0 1u {vdd/2})
rref vrefsrc vrefcap 100
cref vrefcap 0 10n
vrefpin vrefcap vref 0
iref vdd iref pwl(0 0 1u 10u)
rir vdd iref 10meg

* CODE BITS FROM T = 0
vcode0 code0src 0 pwl(0 0 1u {vdd*bit0})
vcode1 code1src 0 pwl(0 0 1u {vdd*bit1})
vcode2 code2src 0 pwl(0 0 1u {vdd*bit2})
vcode3 code3src 0 pwl(0 0 1u {vdd*bit3})
vcode4 code4src 0 pwl(0 0 1u {vdd*bit4})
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
let vref_peak = 1e30
let vref_held = 1e30
let vref_held_v = 1e30
let vref_end = 1e30
let vdd_peak = 1e30
let vdd_reverse = 1e30
let vdd_end = 1e30
let bp_end = 1e30
let lp_end = 1e30
let ref_end = 1e30

save vdd vref vin xdut.bp xdut.lp vrefpin#branch vdd#branch
* A 50 ns ceiling on the step, because without it the step collapses at tt as VDD passes 2 V.
tran 10n 60u 0 50n uic
write start_vref.raw v(vdd) v(vref) v(vin) v(xdut.bp) v(xdut.lp) i(vrefpin) i(vdd)

* PIN CURRENTS
* Current drawn from VREF is positive into the pin, current from VDD positive out of the supply.
let vref_current = i(vrefpin)
let vdd_current = -i(vdd)
let vdd_into = i(vdd)
meas tran vref_peak max vref_current from=0 to=60u
meas tran vref_held find vref_current at=9.9u
meas tran vref_held_v find v(vref) at=9.9u
meas tran vref_end find vref_current at=60u
meas tran vdd_peak max vdd_current from=0 to=60u
meas tran vdd_reverse max vdd_into from=0 to=60u
meas tran vdd_end find vdd_current at=60u

* NODES AGAINST VREF 40 US AFTER VDD IS UP
meas tran bp_end find v(xdut.bp) at=60u
meas tran lp_end find v(xdut.lp) at=60u
meas tran ref_end find v(vref) at=60u
if vref_peak >= 1e30 or vref_held >= 1e30 or vref_held_v >= 1e30 or vref_end >= 1e30 or vdd_peak >= 1e30 or vdd_reverse >= 1e30 or vdd_end >= 1e30
  echo "Error: pin currents missing"
end
if bp_end >= 1e30 or lp_end >= 1e30 or ref_end >= 1e30
  echo "Error: node voltages at 60 us missing"
end
let err_mv = 1000 * abs(bp_end - ref_end)
if abs(lp_end - ref_end) > abs(bp_end - ref_end)
  let err_mv = 1000 * abs(lp_end - ref_end)
end
let starts = err_mv <= 200
let vref_peak_ma = 1000 * vref_peak
let vref_held_ma = 1000 * vref_held
let vref_end_ua = 1e6 * vref_end
let vdd_peak_ma = 1000 * vdd_peak
let vdd_reverse_ma = 1000 * vdd_reverse
let vdd_end_ma = 1000 * vdd_end
echo "vref_peak_ma = $&vref_peak_ma"
echo "vref_held_ma = $&vref_held_ma"
echo "vref_end_ua = $&vref_end_ua"
echo "vdd_peak_ma = $&vdd_peak_ma"
echo "vdd_reverse_ma = $&vdd_reverse_ma"
echo "vdd_end_ma = $&vdd_end_ma"
echo "err_mv = $&err_mv"
echo "starts = $&starts"
.endc
