Abalune third harmonic against output level, 5 MHz, code nearest 5 MHz

.param code=8
.param amplitude=0
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE
vsource source 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} 5meg 0 0 0)
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1
.include nearest.inc
let gain_5mhz = 0
let divider = 0
let source_amplitude = 0

* GAIN AT 5 MHZ
alterparam code = $&nearest_code
reset
save vin vout
ac lin 1 5meg 5meg
let gain_5mhz = mag(v(vout) / v(vin))
let divider = mag(v(vin))
destroy all
if gain_5mhz <= 0 or divider <= 0
  echo "Error: no gain at 5 MHz at code $&nearest_code"
end
let gain_5mhz_db = 20 * log10(gain_5mhz)
echo "gain_5mhz_db = $&gain_5mhz_db"

* ONE SINE A LEVEL
* The source amplitude comes from the small-signal gain, so at the top levels the output
* swing falls short of its name as the filter compresses. The post script reports both.
foreach level 50 100 200 300 400 500
  let source_amplitude = $level / 2000 / (gain_5mhz * divider)
  alterparam amplitude = $&source_amplitude
  reset
  save vout
  tran 0.1n 4u 0 0.5n
  write hd3_{$level}.raw v(vout)
  destroy all
end
.endc
