swing: output change for a 3.5 GHz tone at 250 mV peak at the pins
.include frontend.inc
.include margins.inc
vstep step 0 0

.control
* PIN CALIBRATION
ac lin 1 3.5e9 3.5e9
let pin_gain = mag(v(inp) - v(inn))
let source_amp = 0.25/pin_gain
set source_value = $&source_amp

* ZERO INPUT
op
let rest = v(outp) - v(outn)
set rest_value = $&rest

* TONE
alterparam tone_amp = $source_value
reset
tran 5p 10n 0 5p
let sink_margin_mv = 1e3*vecmin(@m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vdsat])
let sink_margin_mv = min(sink_margin_mv, 1e3*vecmin(@m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vdsat]))
print sink_margin_mv
linearize v(outp) v(outn)
let swing_mv = (mean(v(outp)[1600, 1999] - v(outn)[1600, 1999]) - $rest_value)*1000
print swing_mv
.endc
.end
