* CODE NEAREST 5 MHZ, FULL SEARCH
* Codes 3 to 16 cover every corner. Each peak is placed by a parabola through its three
* highest points in dB over log frequency, and the code whose peak lies nearest 5 MHz in
* log frequency wins.
let trial_code = 3
let nearest_code = 0
let nearest_distance = 1e9
let search_runs = 0
while trial_code <= 16
  alterparam code = $&trial_code
  reset
  save vin vout
  ac dec 100 1.5meg 15meg
  let gain = db(v(vout) / v(vin))
  let logf = log10(real(frequency))
  let points = length(gain)
  let top = 0
  let index = 1
  while index < points
    if gain[index] > gain[top]
      let top = index
    end
    let index = index + 1
  end
  let logpeak = logf[top]
  if top > 0 and top < points - 1
    let bend = gain[top - 1] - 2 * gain[top] + gain[top + 1]
    if bend < 0
      let logpeak = logf[top] + 0.5 * (logf[top + 1] - logf[top]) * (gain[top - 1] - gain[top + 1]) / bend
    end
  end
  let distance = abs(logpeak - log10(5e6))
  if distance < nearest_distance
    let nearest_distance = distance
    let nearest_code = trial_code
  end
  destroy all
  let search_runs = search_runs + 1
  let trial_code = trial_code + 1
end
if nearest_code = 0
  echo "Error: no code found near 5 MHz"
end
echo "code = $&nearest_code"
