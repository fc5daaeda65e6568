* Shared bench front end: supplies, 50 ohm sources, DUT and loads

.control
set num_threads=1
.endc

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vrefsource 0 1.2
rreference vrefsource vref 100

* STIMULUS
* Source resistors are noiseless because the specification excludes source noise.
* drive = (tone_amp + v(step)) sin(2 pi tone_freq t) + second_amp sin(2 pi second_freq t), differential open-circuit volts
.param tone_freq=3.5e9 tone_amp=0 second_freq=4.1e9 second_amp=0
bdrive drive 0 v = (tone_amp + v(step))*sin(2*pi*tone_freq*time) + second_amp*sin(2*pi*second_freq*time)
vcalibrate calibrated drive dc 0 ac 1
esourcep sourcep 0 calibrated 0 0.5
esourcen sourcen 0 calibrated 0 -0.5
rsourcep sourcep inp 50 noisy=0
rsourcen sourcen inn 50 noisy=0

* DEVICE AND LOADS
.include ../cells/leesquare.sp
xdut inp inn outp outn vref vdd 0 leesquare
cloadp outp 0 100f
cloadn outn 0 100f
