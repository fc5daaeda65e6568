* Full-scale search: stepped 3.5 GHz tone, 10% compression against K*A^2

* STAIRCASE
* Each level lasts 3.5 ns, with a 50 ps edge: 1.5 ns to settle, then 7 carrier periods (2 ns) to average.
* Levels are open-circuit differential volts; the search uses the amplitude measured at the pins.
* Five levels lie under 0.8 of a 185 mV full scale, so the fit of K has two spare points there.
.param search_scale=1

* The level-1 change is 1.5 mV on nodes near 0.9 V. At reltol 1e-4 full scale still moved by 2.6% at
* ss_hot when a few probe devices were added to the deck (236.5 against 242.7 mV, extracted core),
* so the staircase runs at 1e-5, where both read 241 mV.
.option reltol=1e-5
vstep step 0 pwl(0 0
+ 3.5n 0 3.55n {0.03*search_scale}
+ 7n {0.03*search_scale} 7.05n {0.06*search_scale}
+ 10.5n {0.06*search_scale} 10.55n {0.09*search_scale}
+ 14n {0.09*search_scale} 14.05n {0.12*search_scale}
+ 17.5n {0.12*search_scale} 17.55n {0.15*search_scale}
+ 21n {0.15*search_scale} 21.05n {0.18*search_scale}
+ 24.5n {0.18*search_scale} 24.55n {0.21*search_scale}
+ 28n {0.21*search_scale} 28.05n {0.24*search_scale}
+ 31.5n {0.24*search_scale} 31.55n {0.27*search_scale}
+ 35n {0.27*search_scale} 35.05n {0.30*search_scale}
+ 38.5n {0.30*search_scale} 38.55n {0.33*search_scale}
+ 42n {0.33*search_scale} 42.05n {0.36*search_scale}
+ 45.5n {0.36*search_scale} 45.55n {0.40*search_scale}
+ 49n {0.40*search_scale} 49.05n {0.45*search_scale} 52.5n {0.45*search_scale})

.control
tran 5p 52.5n 0 5p
linearize v(inp) v(inn) v(outp) v(outn)

* WINDOW AVERAGES
let levels = 15
let level_time = 3.5e-9
let per_level = 700
let per_window = 400
let pin_amp = vector(levels)
let out_change = vector(levels)
let zero_level = mean(v(outp)[300, 699] - v(outn)[300, 699])
let k = 0
while k lt levels
  let first = k*per_level + per_level - per_window
  let last = first + per_window - 1
  let pins = v(inp)[first, last] - v(inn)[first, last]
  let pins = pins - mean(pins)
  let pin_amp[k] = sqrt(2*mean(pins*pins))
  let out_change[k] = mean(v(outp)[first, last] - v(outn)[first, last]) - zero_level
  let k = k + 1
end

* LEVELS FOR THE DATASHEET
* wrdata needs a plot whose scale is the amplitude, so the levels are copied to a plot of their own
set staircase_plot = $curplot
setplot new
let level_amp = {$staircase_plot}.pin_amp
let level_change = {$staircase_plot}.out_change
setscale level_amp
wrdata fullscale_levels.txt level_change
setplot $staircase_plot

* SMALL-SIGNAL GAIN AND FULL SCALE
* K, c4 and c6 of d = K A^2 + c4 A^4 + c6 A^6 by least squares on d/A^2 over the levels under 0.8 of
* full scale, from normal equations solved by Cramer's rule. The first pass fits the levels under
* 160 mV, and each later pass the levels under 0.8 of the full scale that the pass before found.
* Fewer than four points would make the fit exact, so the four lowest levels always take part.
let small_gain = 0
let fullscale = 0
let above = 0
let bound = 0.16
let pass = 0
while pass lt 3
  let used = (pin_amp gt 1e-3)*(pin_amp lt bound)
  let k = 1
  while k lt 5
    let used[k] = 1
    let k = k + 1
  end
  let scale = vecmax(used*pin_amp)^2
  let u = pin_amp*pin_amp/scale
  let g = used*out_change/(pin_amp*pin_amp + 1e-30)
  let s0 = levels*mean(used)
  let s1 = levels*mean(used*u)
  let s2 = levels*mean(used*u^2)
  let s3 = levels*mean(used*u^3)
  let s4 = levels*mean(used*u^4)
  let t0 = levels*mean(g)
  let t1 = levels*mean(g*u)
  let t2 = levels*mean(g*u^2)
  let determinant = s0*(s2*s4 - s3*s3) - s1*(s1*s4 - s3*s2) + s2*(s1*s3 - s2*s2)
  let numerator = t0*(s2*s4 - s3*s3) - s1*(t1*s4 - s3*t2) + s2*(t1*s3 - s2*t2)
  let small_gain = numerator/determinant

  * 10% COMPRESSION POINT
  * A circuit that does not convert must not pass, so a small-signal gain under 0.01 per volt gives no full scale.
  let ratio = out_change/(small_gain*pin_amp*pin_amp + 1e-30)
  let fullscale = 0
  let above = 0
  let k = 2
  if small_gain lt 0.01
    let k = levels
  end
  while k lt levels
    if fullscale eq 0
      if ratio[k] le 0.9
        let fullscale = pin_amp[k-1] + (ratio[k-1] - 0.9)*(pin_amp[k] - pin_amp[k-1])/(ratio[k-1] - ratio[k])
        let above = k
      end
    end
    let k = k + 1
  end
  let bound = 0.8*fullscale
  let pass = pass + 1
  if fullscale eq 0
    let pass = 3
  end
end
set fullscale_value = $&fullscale
set gain_value = $&small_gain
set zero_value = $&zero_level
set level_seconds = $&level_time
if above gt 0
  let below_amp = pin_amp[above - 1]
  let above_amp = pin_amp[above]
  set above_value = $&above
  set below_amp_value = $&below_amp
  set above_amp_value = $&above_amp
end
.endc
