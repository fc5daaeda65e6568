flat: conversion against 3.5 GHz, 3.1 to 4.8 GHz, 125 mV peak at the pins
.include frontend.inc
vstep step 0 0

.control
* ZERO INPUT
op
let rest = v(outp) - v(outn)
set rest_value = $&rest
setplot const
let change = vector(5)

* TONES
* Each run lasts 6 ns and averages over the whole carrier periods of its last 2 ns.
* The source is scaled from a one-point .ac so that every tone has 125 mV peak at the pins.
set index = 0
foreach frequency 3.1e9 3.5e9 4.0e9 4.4e9 4.8e9
  alterparam tone_amp = 0
  reset
  ac lin 1 $frequency $frequency
  let source_amp = 0.125/mag(v(inp) - v(inn))
  let first = floor((6e-9 - floor(2e-9*$frequency)/$frequency)/5e-12 + 0.5)
  set source_value = $&source_amp
  set first_value = $&first
  alterparam tone_freq = $frequency
  alterparam tone_amp = $source_value
  reset
  tran 5p 6n 0 5p
  linearize v(outp) v(outn)
  let last = length(v(outp)) - 1
  let change[$index] = mean(v(outp)[$first_value, last] - v(outn)[$first_value, last]) - $rest_value
  let next = $index + 1
  set index = $&next
end

* WORST DEVIATION
* A circuit that does not convert must not pass, so under 1 mV at 3.5 GHz gives no figure.
print change
if abs(change[1]) lt 1e-3
  echo "flat: the output change at 3.5 GHz is under 1 mV"
else
  let deviation = abs(20*log10(abs(change/change[1])))
  let flat_db = vecmax(deviation)
  print flat_db
end
.endc
.end
