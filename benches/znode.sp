* znode: Z-node conductances of both integrating nodes, codes 1 to 31

.param code=1
.include supply.inc
.include ../spice/integ.spice
.include ../spice/integn.spice

* BP and LP held; each integrator gets its own VREF copy so that its X current can be read
vin vin 0 {vdd/2}
vinn vinn 0 {vdd/2}
vrefo vrefo 0 {vdd/2}
vhbp bp 0 dc {vdd/2} ac 1 0
vhlp lp 0 dc {vdd/2} ac 1 90
vrefbp vrefbp 0 {vdd/2}
vreflp vreflp 0 {vdd/2}

xbias vdd 0 iref code4 code3 code2 code1 code0 iss1 iss2 iss3 iss4 iss5 ib snkin bp lp vdd 0 hold holdb bmirror
rsnkin vin snkin 1
xrq vdd 0 vq ringq
xbp vdd 0 vin bp vrefbp iss1 iss4 code4 code3 code2 code1 code0 vq integ
xlp vdd 0 vinn lp bp vreflp iss3 iss5 code4 code3 code2 code1 code0 vq integn
* N's Y load on BP: held apart from N itself, so the filter's ZB damping is not counted as node load
xyn vdd 0 bp vrefo vrefo vrefo tiss3 vq cccii_n
xp3 vdd 0 lp vrefo bp iss2 vq cccii_p
xbuf vdd 0 bp vout ib 0 vdd sfbuf
cload vout 0 2p

* lone negres with its bank on each node type, driven at N, for the admittance at f0
vtbp tbp 0 dc {vdd/2} ac 1
vtlp tlp 0 dc {vdd/2} ac 1
xbias2 vdd 0 iref code4 code3 code2 code1 code0 tiss1 tiss2 tiss3 tiss4 tiss5 tib tsnk1 tsnk2 tsnk3 vdd 0 thold tholdb bmirror
xtnbp vdd 0 tbp txbp tiss4 vq negres
xtkbp txbp vref 0 code4 code3 code2 code1 code0 r0bank_bp
xtnlp vdd 0 tlp txlp tiss5 vq negres
xtklp txlp vref 0 code4 code3 code2 code1 code0 r0bank_lp

.control
set num_threads=1
let codes = vector(31) + 1
let sum_geq_bp = vector(31)
let sum_gneg_bp = vector(31)
let sum_geq_lp = vector(31)
let sum_gneg_lp = vector(31)
let sum_yre_bp = vector(31)
let sum_yre_lp = vector(31)
let sum_w0c_bp = vector(31)
let sum_w0c_lp = vector(31)
let level = vector(2)
op
let level[0] = v(vdd)
destroy all
let index = 0
while index < 31
  let thiscode = index + 1
  let weight = 1
  let bit = 0
  while bit < 5
    let on = floor(thiscode / weight) - 2 * floor(thiscode / (2 * weight))
    let volts = on * level[0]
    alter vcode$&bit dc = $&volts
    let weight = weight * 2
    let bit = bit + 1
  end

  * One operating point a code: a decade sweep from f0/1e7 ends exactly on f0, and its
  * first point stands in for DC.
  let f0 = 5.0e6 * sqrt((thiscode + 0.75) / 8.75)
  let fa = f0 / 1e7
  ac dec 1 $&fa $&f0
  let last = length(frequency) - 1
  let hold_bp = i(vhbp)
  let hold_lp = i(vhlp)
  let ref_bp = i(vrefbp)
  let ref_lp = i(vreflp)
  let test_bp = i(vtbp)
  let test_lp = i(vtlp)
  let sum_geq_bp[index] = -real(hold_bp[0])
  let sum_gneg_bp[index] = real(ref_bp[0]) / 8
  let sum_geq_lp[index] = -imag(hold_lp[0])
  let sum_gneg_lp[index] = imag(ref_lp[0]) / 8
  let sum_yre_bp[index] = -real(test_bp[last])
  let sum_yre_lp[index] = -real(test_lp[last])
  let fend = real(frequency[last])
  let sum_w0c_bp[index] = 2 * pi * fend * 6.0e-12
  let sum_w0c_lp[index] = 2 * pi * fend * 6.0e-12
  if abs(fend / f0 - 1) > 1e-3
    echo Error: the sweep missed f0 at code $&thiscode
  end
  destroy all
  let index = index + 1
end
setplot new
let code = codes
let geq_bp = sum_geq_bp
let gneg_bp = sum_gneg_bp
let geq_lp = sum_geq_lp
let gneg_lp = sum_gneg_lp
let yre_bp = sum_yre_bp
let yre_lp = sum_yre_lp
let w0c_bp = sum_w0c_bp
let w0c_lp = sum_w0c_lp
write znode.raw code geq_bp gneg_bp geq_lp gneg_lp yre_bp yre_lp w0c_bp w0c_lp
.endc
