Abalune output and input-referred noise, code nearest 5 MHz and codes 2 and 18

.param code=8
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

* LONE RPPD
* Bit 4 of r0bank_bp as one strip, fed from an ideal current source, so its open-circuit
* noise can be set against 4kTR at the corner's temperature.
iprobe 0 probe dc 1u ac 1
xprobe probe 0 0 rppd w=0.5u l=159.44u b=0
btemp celsius 0 v=temper

.control
set num_threads=1
.include nearest.inc

* Scalars made here live in the const plot, so they can be read from every later plot.
let r_probe = 0
let kelvin_probe = 0
let rppd_ratio = 0
let out_peak_nv = 0
let in_peak_nv = 0
let peak_mhz = 0

* RPPD AGAINST 4KTR
save probe celsius
op
let r_probe = v(probe) / 1u
let kelvin_probe = v(celsius) + 273.15
destroy all

* A save list left from the operating point makes .noise stop with "no data saved".
save all
noise v(probe) iprobe lin 1 1meg 1meg
setplot noise1
let rppd_ratio = onoise_spectrum^2 / (4 * boltz * kelvin_probe * r_probe)
let r_probe_kohm = r_probe / 1000
echo "rppd_kohm = $&r_probe_kohm"
echo "rppd_noise_ratio = $&rppd_ratio"
destroy all

* OUTPUT AND INPUT NOISE, 1 TO 10 MHZ
* Input-referred to the EMF of vsource, behind its 1 kOhm, whose own noise is included.
let codes = vector(3)
let codes[0] = nearest_code
let codes[1] = 2
let codes[2] = 18
let index = 0
foreach label near c2 c18
  let thiscode = codes[index]
  alterparam code = $&thiscode
  reset
  noise v(vout) vsource dec 100 1meg 10meg
  setplot noise1
  let density = onoise_spectrum
  let top = 0
  let point = 1
  while point < length(density)
    if density[point] > density[top]
      let top = point
    end
    let point = point + 1
  end
  let out_peak_nv = 1e9 * density[top]
  let in_peak_nv = 1e9 * inoise_spectrum[top]
  let peak_mhz = real(frequency[top]) / 1e6
  write noise_{$label}.raw onoise_spectrum inoise_spectrum
  setplot noise2
  let out_rms_uv = 1e6 * onoise_total
  let in_rms_uv = 1e6 * inoise_total
  let dr = 20 * log10(0.2 / (2 * sqrt(2)) / onoise_total)
  echo "code_$label = $&thiscode"
  echo "out_peak_nv_$label = $&out_peak_nv"
  echo "in_peak_nv_$label = $&in_peak_nv"
  echo "peak_mhz_$label = $&peak_mhz"
  echo "out_rms_uv_$label = $&out_rms_uv"
  echo "in_rms_uv_$label = $&in_rms_uv"
  echo "dr_db_$label = $&dr"
  destroy all
  let index = index + 1
end

* EVERY CONTRIBUTION AT 5 MHZ, CODE NEAREST 5 MHZ
alterparam code = $&nearest_code
reset
noise v(vout) vsource lin 1 5meg 5meg 1
setplot noise1
print all > noise_parts.txt
destroy all
.endc
