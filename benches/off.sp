Abalune power-down: supply current after the step to code 0, and wake-up at three codes

.param code=8
.param tone=0
.param ftone=5meg
.param twake=3u
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.include ../spice/abalune.spice
.include ../spice/integ.spice
.include ../spice/integn.spice

* HOST
* The filter's VDD is vdd alone. IREF comes from the host's own supply, so the reference
* current that the diode keeps carrying in power-down is counted apart.
vdd vdd 0 {vdd}
vhost host 0 {vdd}
vref vrefsrc 0 {vdd/2}
rref vrefsrc vref 100
cref vref 0 10n
iref host iref 10u
rir host iref 10meg

* OFF CURRENT
* The code searches run on this copy, which then steps to code 0 at 1 us.
vsource source 0 dc {vdd/2} ac 1
rsource source vin 1k
vcode0 code0src 0 pwl(0 {vdd*bit0} 1u {vdd*bit0} 1.001u 0)
vcode1 code1src 0 pwl(0 {vdd*bit1} 1u {vdd*bit1} 1.001u 0)
vcode2 code2src 0 pwl(0 {vdd*bit2} 1u {vdd*bit2} 1.001u 0)
vcode3 code3src 0 pwl(0 {vdd*bit3} 1u {vdd*bit3} 1.001u 0)
vcode4 code4src 0 pwl(0 {vdd*bit4} 1u {vdd*bit4} 1.001u 0)
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p

* WAKE-UP
* Another copy, with its own VREF, IREF and code lines, starts at the code, steps to code 0 at
* 5 ns and wakes at twake under a tone at ftone. Its operating point is taken at the code,
* because in power-down almost every bias node carries no current and the operating point
* does not converge at every corner.
.subckt wakerig vdd host vout
vref vrefsrc 0 {vdd/2}
rref vrefsrc vref 100
cref vref 0 10n
iref host iref 10u
rir host iref 10meg
vsource source 0 dc {vdd/2} sin({vdd/2} {tone} {ftone} 0 0 0)
rsource source vin 1k
vcode0 code0src 0 pwl(0 {vdd*bit0} 5n {vdd*bit0} 6n 0 {twake} 0 {twake+0.5n} {vdd*bit0})
vcode1 code1src 0 pwl(0 {vdd*bit1} 5n {vdd*bit1} 6n 0 {twake} 0 {twake+0.5n} {vdd*bit1})
vcode2 code2src 0 pwl(0 {vdd*bit2} 5n {vdd*bit2} 6n 0 {twake} 0 {twake+0.5n} {vdd*bit2})
vcode3 code3src 0 pwl(0 {vdd*bit3} 5n {vdd*bit3} 6n 0 {twake} 0 {twake+0.5n} {vdd*bit3})
vcode4 code4src 0 pwl(0 {vdd*bit4} 5n {vdd*bit4} 6n 0 {twake} 0 {twake+0.5n} {vdd*bit4})
rcode0 code0src code0 1k
rcode1 code1src code1 1k
rcode2 code2src code2 1k
rcode3 code3src code3 1k
rcode4 code4src code4 1k
xdut vdd 0 vin vout vref iref code4 code3 code2 code1 code0 abalune
cload vout 0 2p
.ends
xwake vddwake host vwake wakerig
vddwake vddwake 0 {vdd}

.control
set num_threads=1

* CODES NEAREST 2.5 MHZ AND 5 MHZ
set nearest_target = 2.5e6
.include nearest.inc
let low_code = nearest_code
unset nearest_target
.include nearest.inc
let mid_code = nearest_code
echo "low_code = $&low_code"
echo "mid_code = $&mid_code"

* WAKE-UP UNDER A TONE AT EACH CODE
let wake_codes = vector(3)
let wake_codes[0] = low_code
let wake_codes[1] = mid_code
let wake_codes[2] = 31
let wake_tones = vector(3)
let wake_tones[0] = 2.5e6
let wake_tones[1] = 5e6
let wake_tones[2] = 7.5e6
let index = 0
while index < 3
  let this_code = wake_codes[index]
  let this_tone = wake_tones[index]
  alterparam code = $&this_code
  alterparam ftone = $&this_tone
  alterparam tone = 0.05
  reset
  save vwake xwake.xdut.bp xwake.xdut.lp
  if index = 0
    tran 1n 9u 0 1n
  else
    tran 1n 7u 0 1n
  end
  if index = 0
    write off_low.raw v(vwake) v(xwake.xdut.bp) v(xwake.xdut.lp)
  end
  if index = 1
    write off_mid.raw v(vwake) v(xwake.xdut.bp) v(xwake.xdut.lp)
  end
  if index = 2
    write off_top.raw v(vwake) v(xwake.xdut.bp) v(xwake.xdut.lp)
  end
  destroy all
  let index = index + 1
end

* SUPPLY CURRENT 5 TO 6 US AFTER THE STEP TO CODE 0
* The wake-up copy stays in power-down here, because its step stalls this coarser time step.
alterparam code = $&mid_code
alterparam tone = 0
alterparam twake = 20u
reset
save vdd#branch xdut.pd
tran 10n 7u 0 50n
let tran_end = time[length(time) - 1]
if tran_end < 6.99e-6
  echo "Error: the off-current transient stopped at $&tran_end s"
end
let pd_delay_ns = -1
meas tran pd_rise when v(xdut.pd)=1.5 rise=1
let pd_delay_ns = 1e9 * (pd_rise - 1u)
echo "pd_delay_ns = $&pd_delay_ns"
let off_a = 1
meas tran off_a avg vdd#branch from=6u to=7u
if off_a = 1
  echo "Error: no supply current at code 0"
end
let off_ua = -1e6 * off_a
echo "off_ua = $&off_ua"
.endc
