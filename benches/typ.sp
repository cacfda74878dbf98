Abalune at code 8, AC, transducer burst and supply power

.param code=8
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice
.include ../tests/fixtures/bvd_5mhz.spice
.include transducer.inc

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1

* DC LEVELS AGAINST VREF
op
let dc_bp_mv = 1000 * (v(xdut.bp) - v(vref))
let dc_lp_mv = 1000 * (v(xdut.lp) - v(vref))
let dc_vout_mv = 1000 * (v(vout) - v(vref))
echo "dc_bp_mv = $&dc_bp_mv"
echo "dc_lp_mv = $&dc_lp_mv"
echo "dc_vout_mv = $&dc_vout_mv"
destroy all

save vin vout
ac dec 200 1meg 25meg
write typ_ac.raw v(vin) v(vout)
destroy all

* BURST AND POWER
save vdd vdd#branch
tran 1n 7u 0 1n
write typ_tran.raw v(vin) v(vout)
let supply_power = -v(vdd) * i(vdd)
let power_w = -1
meas tran power_w avg supply_power from=1u to=1.9u
if power_w < 0
  echo "Error: no supply power at code 8"
end
let power_mw = 1000 * power_w
echo "power_mw = $&power_mw"
.endc
