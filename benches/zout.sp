Abalune output impedance and resistive load on VOUT, code nearest 5 MHz

.param code=8
.param rload=1e12
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE, LOAD AND PROBE
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p
rload vout vref {rload}
iprobe 0 vout dc 0 ac 0

.control
set num_threads=1
.include nearest.inc
let zout_5mhz_ohm = -1
let rout_5mhz_ohm = -1
let vout_dc_mv = -1e9
let gain_open = -1
alterparam code = $&nearest_code
reset

* OUTPUT IMPEDANCE AT 5 MHZ
* A unit current into VOUT, with the source AC-grounded. The bench's 2 pF is taken back out.
alter vsource acmag = 0
alter iprobe acmag = 1
save vout
ac lin 1 5meg 5meg
let impedance = 1 / (1 / v(vout) - j(2 * pi * 5e6 * 2e-12))
let zout_5mhz_ohm = mag(impedance)
let rout_5mhz_ohm = real(impedance)
destroy all
if rout_5mhz_ohm <= 0
  echo "Error: no output impedance at 5 MHz"
end
echo "zout_5mhz_ohm = $&zout_5mhz_ohm"
echo "rout_5mhz_ohm = $&rout_5mhz_ohm"

* UNLOADED
alter iprobe acmag = 0
alter vsource acmag = 1
save vout vref
op
let vout_dc_mv = 1000 * (v(vout) - v(vref))
destroy all
save vin vout
ac lin 1 5meg 5meg
let gain_open = mag(v(vout) / v(vin))
destroy all
if gain_open <= 0
  echo "Error: no gain at 5 MHz"
end
echo "vout_dc_mv = $&vout_dc_mv"

* 10 KOHM TO VREF
let shift_10k_mv = -1e9
let loss_10k_db = -1e9
let rout_10k_ohm = -1
alterparam rload = 10k
reset
save vout vref
op
let shift_10k_mv = 1000 * (v(vout) - v(vref)) - vout_dc_mv
destroy all
save vin vout
ac lin 1 5meg 5meg
let loss_10k_db = -db(mag(v(vout) / v(vin)) / gain_open)
destroy all

* output impedance while sourcing into the 10 kOhm, with the load taken back out
alter vsource acmag = 0
alter iprobe acmag = 1
save vout
ac lin 1 5meg 5meg
let impedance = 1 / (1 / v(vout) - j(2 * pi * 5e6 * 2e-12) - 1e-4)
let rout_10k_ohm = real(impedance)
destroy all
alter iprobe acmag = 0
alter vsource acmag = 1
echo "shift_10k_mv = $&shift_10k_mv"
echo "loss_10k_db = $&loss_10k_db"
echo "rout_10k_ohm = $&rout_10k_ohm"

* LOAD FOR 1 DB OF LOSS
* Bisection in log10 of the load from 100 Ohm to 1 MOhm. The loss falls steadily with the load's
* resistance, because a heavier load also takes more of sfbuf's I_B away from the follower.
let heavy = 2
let light = 6
let step = 0
let loss = -1e9
while step < 12
  let middle = (heavy + light) / 2
  let trial = 10 ^ middle
  alterparam rload = $&trial
  reset
  save vin vout
  ac lin 1 5meg 5meg
  let loss = -db(mag(v(vout) / v(vin)) / gain_open)
  destroy all
  if loss > 1
    let heavy = middle
  else
    let light = middle
  end
  let step = step + 1
end
if heavy = 2 or light = 6
  echo "Error: the load for 1 dB of loss lies outside 100 Ohm to 1 MOhm"
end
let rload_1db_kohm = 10 ^ ((heavy + light) / 2) / 1000
echo "rload_1db_kohm = $&rload_1db_kohm"
.endc
