Abalune supply current, power and VREF current at codes 1 to 31

.param code=1
.include supply.inc
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* TEST SOURCE
vsource source 0 dc {vdd/2}
rsource source vin 1k

xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

.control
set num_threads=1
let codes = vector(31) + 1
let sum_idd = vector(31)
let sum_ivref = vector(31)
let sum_op_idd = vector(31)
let sum_op_ivref = vector(31)
let idd_avg = 1e30
let ivref_avg = 1e30
let worst_diff_pct = 0
let worst_vref_diff = 0
let supply = 0
let index = 0
while index < 31
  let thiscode = index + 1
  alterparam code = $&thiscode
  reset

  * An operating point that fails turns into a transient one without a word, so each
  * code also runs 2 us from it and the two are compared.
  save vdd vdd#branch vref#branch
  op
  let supply = v(vdd)
  let sum_op_idd[index] = -i(vdd)
  let sum_op_ivref[index] = -i(vref)
  destroy all
  save vdd#branch vref#branch
  tran 10n 2u
  let idd_now = -i(vdd)
  let ivref_now = -i(vref)
  let idd_avg = 1e30
  let ivref_avg = 1e30
  meas tran idd_avg avg idd_now from=1u to=2u
  meas tran ivref_avg avg ivref_now from=1u to=2u
  if idd_avg >= 1e30 or ivref_avg >= 1e30
    echo "Error: no supply or VREF current at code $&thiscode"
  end
  let sum_idd[index] = idd_avg
  let sum_ivref[index] = ivref_avg
  let diff_pct = 100 * abs(idd_avg / sum_op_idd[index] - 1)
  if diff_pct > worst_diff_pct
    let worst_diff_pct = diff_pct
  end
  let vref_diff = abs(ivref_avg - sum_op_ivref[index])
  if vref_diff > worst_vref_diff
    let worst_vref_diff = vref_diff
  end
  destroy all
  let index = index + 1
end

setplot new
let code = codes
let idd = sum_idd
let ivref = sum_ivref
let op_idd = sum_op_idd
let op_ivref = sum_op_ivref
let power = supply * sum_idd
write power_code.raw code idd ivref power op_idd op_ivref

let power_31_mw = 1000 * supply * sum_idd[30]
let power_1_mw = 1000 * supply * sum_idd[0]
let idd_31_ma = 1000 * sum_idd[30]
let ivref_31_ua = 1e6 * sum_ivref[30]
let ivref_1_ua = 1e6 * sum_ivref[0]
echo "power_1_mw = $&power_1_mw"
echo "power_31_mw = $&power_31_mw"
echo "idd_31_ma = $&idd_31_ma"
echo "vref_1_ua = $&ivref_1_ua"
echo "vref_31_ua = $&ivref_31_ua"
let worst_vref_diff_na = 1e9 * worst_vref_diff
echo "op_tran_diff_pct = $&worst_diff_pct"
echo "op_tran_vref_diff_na = $&worst_vref_diff_na"
.endc
