* Full-scale search: stepped 3.5 GHz tone, 10% compression against K*A^2

* STAIRCASE
* Each level lasts 4 ns, with a 50 ps edge: 2 ns to settle, then 7 carrier periods (2 ns) to average.
* Levels are open-circuit differential volts; the search uses the amplitude measured at the pins.
.param search_scale=1
vstep step 0 pwl(0 0
+ 4n 0 4.05n {0.04*search_scale}
+ 8n {0.04*search_scale} 8.05n {0.08*search_scale}
+ 12n {0.08*search_scale} 12.05n {0.14*search_scale}
+ 16n {0.14*search_scale} 16.05n {0.18*search_scale}
+ 20n {0.18*search_scale} 20.05n {0.21*search_scale}
+ 24n {0.21*search_scale} 24.05n {0.24*search_scale}
+ 28n {0.24*search_scale} 28.05n {0.27*search_scale}
+ 32n {0.27*search_scale} 32.05n {0.30*search_scale}
+ 36n {0.30*search_scale} 36.05n {0.33*search_scale}
+ 40n {0.33*search_scale} 40.05n {0.36*search_scale}
+ 44n {0.36*search_scale} 44.05n {0.40*search_scale}
+ 48n {0.40*search_scale} 48.05n {0.45*search_scale} 52n {0.45*search_scale})

.control
tran 5p 52n 0 5p
linearize v(inp) v(inn) v(outp) v(outn)

* WINDOW AVERAGES
let levels = 13
let per_window = 400
let pin_amp = vector(levels)
let out_change = vector(levels)
let zero_level = mean(v(outp)[400, 799] - v(outn)[400, 799])
let k = 0
while k < levels
  let first = k*800 + 400
  let last = first + per_window - 1
  let pins = v(inp)[first, last] - v(inn)[first, last]
  let pins = pins - mean(pins)
  let pin_amp[k] = sqrt(2*mean(pins*pins))
  let out_change[k] = mean(v(outp)[first, last] - v(outn)[first, last]) - zero_level
  let k = k + 1
end

* SMALL-SIGNAL GAIN
* K(A) = d/A^2 is nearly linear in A^2, so the two smallest levels extrapolate it to zero amplitude.
let gain_one = out_change[1]/pin_amp[1]^2
let gain_two = out_change[2]/pin_amp[2]^2
let small_gain = (gain_one*pin_amp[2]^2 - gain_two*pin_amp[1]^2)/(pin_amp[2]^2 - pin_amp[1]^2)

* 10% COMPRESSION POINT
let ratio = out_change/(small_gain*pin_amp*pin_amp + 1e-30)
let fullscale = 0
let above = 0
* A circuit that does not convert must not pass, so a small-signal gain under 0.01 per volt gives no full scale.
let k = 3
if small_gain lt 0.01
  let k = levels
end
while k < levels
  if fullscale = 0
    if ratio[k] <= 0.9
      let fullscale = pin_amp[k-1] + (ratio[k-1] - 0.9)*(pin_amp[k] - pin_amp[k-1])/(ratio[k-1] - ratio[k])
      let above = k
    end
  end
  let k = k + 1
end
set fullscale_value = $&fullscale
if above gt 0
  let below_amp = pin_amp[above - 1]
  let above_amp = pin_amp[above]
  set above_value = $&above
  set below_amp_value = $&below_amp
  set above_amp_value = $&above_amp
end
.endc
