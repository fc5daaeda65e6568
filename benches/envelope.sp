envelope: beat of two equal tones around 3.5 GHz against their spacing
.include frontend.inc
vstep step 0 0

.control
* BEATS
* Each tone has 62.5 mV peak at the pins. A run settles for 2 ns, then holds whole beat periods
* of at least 10 ns, which are also whole periods of every product near 7 GHz.
foreach spacing 50 400 600 800 1000 1200
  let low = 3.5e9 - $spacing*0.5e6
  let high = 3.5e9 + $spacing*0.5e6
  let stop = 2e-9 + ceil($spacing*1e6*10e-9 - 1e-6)/($spacing*1e6)
  set low_value = $&low
  set high_value = $&high
  set stop_value = $&stop
  alterparam tone_amp = 0
  alterparam second_amp = 0
  reset
  ac lin 1 $low_value $low_value
  let low_amp = 0.0625/mag(v(inp) - v(inn))
  set low_amp_value = $&low_amp
  ac lin 1 $high_value $high_value
  let high_amp = 0.0625/mag(v(inp) - v(inn))
  set high_amp_value = $&high_amp
  alterparam tone_freq = $low_value
  alterparam tone_amp = $low_amp_value
  alterparam second_freq = $high_value
  alterparam second_amp = $high_amp_value
  reset
  tran 5p $stop_value 0 5p
  linearize v(outp) v(outn)
  let output = v(outp) - v(outn)
  set trace_file = envelope_{$spacing}.txt
  wrdata $trace_file output
end
.endc
.end
