Abalune code nearest 5 MHz, full search beside the bracketed search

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

.control
set num_threads=1

* FULL SEARCH, CODES 3 TO 16
.include nearest_full.inc
let full_code = nearest_code
let full_runs = search_runs

* BRACKETED SEARCH
.include nearest.inc
let bracket_code = nearest_code
let bracket_runs = search_runs
let codes_differ = abs(full_code - bracket_code)

* MARGIN TO A TIE
* The shift of every peak, in percent, that would move 5 MHz past the geometric mean of the
* two bracketing peaks and so change the code.
let tie_margin_pct = 1e30
if bracket_low >= 1 and bracket_high <= 31
  let middle = (peak_by_code[bracket_low] + peak_by_code[bracket_high]) / 2
  let tie_margin_pct = 100 * (10 ^ abs(target - middle) - 1)
  let low_mhz = 10 ^ peak_by_code[bracket_low] / 1e6
  let high_mhz = 10 ^ peak_by_code[bracket_high] / 1e6
  echo "bracket_low = $&bracket_low"
  echo "bracket_high = $&bracket_high"
  echo "low_mhz = $&low_mhz"
  echo "high_mhz = $&high_mhz"
end
echo "full_code = $&full_code"
echo "full_runs = $&full_runs"
echo "bracket_code = $&bracket_code"
echo "bracket_runs = $&bracket_runs"
echo "codes_differ = $&codes_differ"
echo "tie_margin_pct = $&tie_margin_pct"
.endc
