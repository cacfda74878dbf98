Abalune supply rejection from VDD to VOUT, code nearest 5 MHz

.param code=8
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE, AC-GROUNDED
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1
.include nearest.inc
let psrr_1mhz_db = 1e30
let psrr_5mhz_db = 1e30
let psrr_10mhz_db = 1e30
let psrr_vref_1mhz_db = 1e30
let psrr_vref_5mhz_db = 1e30
let psrr_vref_10mhz_db = 1e30
let vref_gain_1mhz_db = 1e30
let vref_gain_5mhz_db = 1e30
let vref_gain_10mhz_db = 1e30
alterparam code = $&nearest_code
reset

* SIGNAL GAIN FROM THE SOURCE
save vout
ac dec 50 10k 50meg
write psrr_signal.raw v(vout)
destroy all

* SUPPLY GAIN
* Only VDD carries the AC. VREF, IREF and the code bits keep their DC values, because the
* host is taken to hold them still.
alter vsource acmag = 0
alter vdd acmag = 1
save vout
ac dec 50 10k 50meg
write psrr_supply.raw v(vout)
let rejection = -db(v(vout))
meas ac psrr_1mhz_db find rejection at=1meg
meas ac psrr_5mhz_db find rejection at=5meg
meas ac psrr_10mhz_db find rejection at=10meg
destroy all

* SUPPLY GAIN WITH VREF TAKEN FROM VDD/2
* The host's VREF made from VDD by a plain divider carries half of VDD's ripple into the
* bench's 100 Ohm and 10 nF.
alter vref acmag = 0.5
save vout
ac dec 50 10k 50meg
write psrr_vref.raw v(vout)
let rejection = -db(v(vout))
meas ac psrr_vref_1mhz_db find rejection at=1meg
meas ac psrr_vref_5mhz_db find rejection at=5meg
meas ac psrr_vref_10mhz_db find rejection at=10meg
destroy all

* GAIN FROM THE VREF PIN TO VOUT, what the host's VREF must keep clean
alter vdd acmag = 0
alter vref acmag = 1
save vout vref
ac dec 50 10k 50meg
let gain = db(v(vout) / v(vref))
meas ac vref_gain_1mhz_db find gain at=1meg
meas ac vref_gain_5mhz_db find gain at=5meg
meas ac vref_gain_10mhz_db find gain at=10meg
destroy all
if psrr_1mhz_db >= 1e30 or psrr_5mhz_db >= 1e30 or psrr_10mhz_db >= 1e30
  echo "Error: supply rejection at 1, 5 or 10 MHz missing"
end
if psrr_vref_1mhz_db >= 1e30 or psrr_vref_5mhz_db >= 1e30 or psrr_vref_10mhz_db >= 1e30
  echo "Error: supply rejection with VREF from VDD/2 missing"
end
if vref_gain_1mhz_db >= 1e30 or vref_gain_5mhz_db >= 1e30 or vref_gain_10mhz_db >= 1e30
  echo "Error: gain from VREF missing"
end
.endc
