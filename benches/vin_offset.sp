Abalune centre frequency, Q and gain against VIN's DC level, code nearest 5 MHz

.param code=8
.param offset=0
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE
* The host's DC level reaches VIN through the 1 kOhm, against R_B to VREF inside.
vsource source 0 dc {vdd/2 + offset} ac 1
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1
.include nearest.inc

* RESPONSE AT EACH DC LEVEL
* The code stays the one found at VREF, as a host sets it once.
alterparam code = $&nearest_code
foreach millivolts 0 -50 50 -100 100 -200 200
  let offset_v = $millivolts * 1e-3
  alterparam offset = $&offset_v
  reset
  op
  write vin_offset_{$millivolts}mv_op.raw v(vin) v(vref) v(xdut.bp) v(xdut.lp) v(vout)
  destroy all
  save vin vout
  ac dec 200 1meg 25meg
  write vin_offset_{$millivolts}mv.raw v(vin) v(vout)
  destroy all
end
.endc
