idd: supply current with a 250 mV tone at 3.5 GHz
.include frontend.inc
vstep step 0 0
.control
* A tone near full scale, since the summing nodes then sit lowest
alterparam tone_amp = 0.26
reset
tran 5p 10n 0 5p
linearize i(vsupply)
let idd_ma = -mean(i(vsupply)[1000, 1999])*1000
print idd_ma
.endc
.end
