* CODE NEAREST 5 MHZ
* Or nearest the frequency in nearest_target, where a bench sets it. f0 rises with the code,
* so two neighbouring codes whose peaks lie either side of the target decide it. Each run
* goes to the code that the square-root law of I_SS = (code + 0.75) x 1 uA predicts, first
* from 5 MHz at code 8 and then from the measured peak nearest the target, kept between the
* codes already measured either side. Each peak is placed by a parabola through its three
* highest points in dB over log frequency, and the measured code whose peak lies nearest
* the target in log frequency wins.
let target = log10(5e6)
if $?nearest_target
  let target = log10($nearest_target)
end
let sweep_low = 0.3 * 10 ^ target
let sweep_high = 3 * 10 ^ target
let peak_by_code = vector(33)
let measured = vector(33) * 0
let bracket_low = 0
let bracket_high = 32
let trial_code = floor(8.75 * 10 ^ (2 * (target - log10(5e6))) - 0.25)
if trial_code < 1
  let trial_code = 1
end
if trial_code > 31
  let trial_code = 31
end
let nearest_code = 0
let search_runs = 0
let searching = 1
while searching
  alterparam code = $&trial_code
  reset
  save vin vout
  ac dec 100 $&sweep_low $&sweep_high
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
  let peak_by_code[trial_code] = logpeak
  destroy all
  let search_runs = search_runs + 1
  let measured[trial_code] = 1
  let logpeak = peak_by_code[trial_code]
  if logpeak <= target and trial_code > bracket_low
    let bracket_low = trial_code
  end
  if logpeak > target and trial_code < bracket_high
    let bracket_high = trial_code
  end

  * NEAREST OF THE MEASURED CODES
  let nearest_code = 0
  let nearest_distance = 1e9
  let candidate = 1
  while candidate <= 31
    if measured[candidate]
      let distance = abs(peak_by_code[candidate] - target)
      if distance < nearest_distance
        let nearest_distance = distance
        let nearest_code = candidate
      end
    end
    let candidate = candidate + 1
  end

  * NEXT CODE
  * A bracket end of 0 or 32 stands for no code measured on that side, so code 1 above the target
  * or code 31 below it closes the bracket. A bracket still open after four runs is reported
  * rather than guessed.
  if bracket_high - bracket_low <= 1 or nearest_code = 0
    let searching = 0
  else
    if search_runs >= 4
      let nearest_code = 0
      let searching = 0
    else
      let estimate = (nearest_code + 0.75) * 10 ^ (2 * (target - peak_by_code[nearest_code])) - 0.75
      let trial_code = floor(estimate + 0.5)
      if trial_code < bracket_low + 1
        let trial_code = bracket_low + 1
      end
      if trial_code > bracket_high - 1
        let trial_code = bracket_high - 1
      end
    end
  end
end
if nearest_code = 0
  echo "Error: no code found near the target"
end
echo "code = $&nearest_code"
