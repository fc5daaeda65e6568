flat: conversion against 3.5 GHz, 3.1 to 4.8 GHz, 125 mV peak at the pins, and from the source
.include frontend.inc
vstep step 0 0

.control
* ZERO INPUT
op
let rest = v(outp) - v(outn)
set rest_value = $&rest
setplot const
let frequencies = vector(5)
let frequencies[0] = 3.1e9
let frequencies[1] = 3.5e9
let frequencies[2] = 4.0e9
let frequencies[3] = 4.4e9
let frequencies[4] = 4.8e9
let change = vector(5)
let source_change = vector(5)
let ripple = vector(5)
let input_cap = vector(5)

* SOURCE FOR 125 MV AT THE PINS AT 3.5 GHZ
ac lin 1 3.5e9 3.5e9
let fixed_amp = 0.125/mag(v(inp) - v(inn))
set fixed_value = $&fixed_amp

* TONES
* Each tone runs 6 ns on a grid of 60 points a carrier period and is averaged over the whole periods
* of its last 2 ns. Pin-referred runs scale the source from a one-point .ac so that every tone has
* 125 mV peak at the pins; source-referred runs keep the source of the 3.5 GHz tone.
set index = 0
foreach frequency 3.1e9 3.5e9 4.0e9 4.4e9 4.8e9
  alterparam tone_amp = 0
  reset
  ac lin 1 $frequency $frequency
  let source_amp = 0.125/mag(v(inp) - v(inn))
  let admittance = (v(sourcep) - v(inp))/(50*v(inp))
  let input_cap[$index] = imag(admittance)/(2*pi*$frequency)
  let time_step = 1/(60*$frequency)
  let periods = floor(2e-9*$frequency)
  set source_value = $&source_amp
  set step_value = $&time_step
  set periods_value = $&periods

  * PIN-REFERRED
  alterparam tone_freq = $frequency
  alterparam tone_amp = $source_value
  reset
  tran $step_value 6n 0 5p
  linearize v(outp) v(outn)
  let last = length(v(outp)) - 1
  let first = last - 60*$periods_value + 1
  let output = v(outp)[first, last] - v(outn)[first, last]
  let phase = 4*pi*$frequency*time[first, last]
  let change[$index] = mean(output) - $rest_value
  let ripple[$index] = 2*sqrt(mean(output*cos(phase))^2 + mean(output*sin(phase))^2)

  * SOURCE-REFERRED
  if $index eq 1
    let source_change[1] = change[1]
  else
    alterparam tone_amp = $fixed_value
    reset
    tran $step_value 6n 0 5p
    linearize v(outp) v(outn)
    let last = length(v(outp)) - 1
    let first = last - 60*$periods_value + 1
    let source_change[$index] = mean(v(outp)[first, last] - v(outn)[first, last]) - $rest_value
  end
  let next = $index + 1
  set index = $&next
end

* WORST DEVIATION AND REJECTION
* A circuit that does not convert must not pass, so under 1 mV at 3.5 GHz gives no figure.
print change source_change ripple

* TONES FOR THE DATASHEET
set tones_plot = $curplot
setplot new
let tone_freq = const.frequencies
let tone_change = const.change
let tone_source_change = const.source_change
let tone_ripple = const.ripple
let tone_input_cap = const.input_cap
setscale tone_freq
wrdata flat_tones.txt tone_change tone_source_change tone_ripple tone_input_cap
setplot $tones_plot
if abs(change[1]) lt 1e-3
  echo "flat: the output change at 3.5 GHz is under 1 mV"
else
  let deviation = abs(20*log10(abs(change/change[1])))
  let flat_db = vecmax(deviation)
  let source_deviation = abs(20*log10(abs(source_change/source_change[1])))
  let flat_source_db = vecmax(source_deviation)

  * Second-harmonic rejection: DC change over the 2f ripple of outp - outn, worst tone named
  let rejection = 20*log10(abs(change)/ripple)
  let harmonic_db = vecmin(rejection)
  let worst = 0
  let k = 4
  while k ge 0
    if rejection[k] eq harmonic_db
      let worst = k
    end
    let k = k - 1
  end
  let harmonic_worst_ghz = frequencies[worst]/1e9

  * Input capacitance per pin, seen from the source
  let input_cap_3100mhz_ff = 1e15*input_cap[0]
  let input_cap_4800mhz_ff = 1e15*input_cap[4]
  print rejection
  print flat_db flat_source_db
  print harmonic_db harmonic_worst_ghz
  print input_cap_3100mhz_ff input_cap_4800mhz_ff
end
.endc
.end
