offset: output DC at zero input over the change for a 250 mV tone, one mismatch sample
.include frontend.inc
vstep step 0 0

.control
* PIN CALIBRATION
ac lin 1 3.5e9 3.5e9
let source_amp = 0.25/mag(v(inp) - v(inn))
set source_value = $&source_amp

* ZERO INPUT
op
let rest = v(outp) - v(outn)
set rest_value = $&rest

* TONE
alterparam tone_amp = $source_value
reset
tran 5p 8n 0 5p
linearize v(outp) v(outn)
let change = mean(v(outp)[1200, 1599] - v(outn)[1200, 1599]) - $rest_value
let offset_pct = 100*$rest_value/change
print offset_pct
.endc
.end
