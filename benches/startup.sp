startup: bias settling after a 10 us supply ramp

* SUPPLY AND REFERENCE
* the supply holds vdd for the .op and is given its 10 us ramp before the transient, since a
* transient-op fallback of the .op would otherwise follow the ramp to a supply near zero
* vref comes from a bench source that is up before the supply, as it is on the tester;
* the bias must then start from the supply ramp alone
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vreference vrefsource 0 1.2
rreference vrefsource vref 100

* INPUTS AT REST
rsourcep inp 0 50
rsourcen inn 0 50

* DEVICE AND LOADS
.include ../cells/leesquare.sp
xdut inp inn outp outn vref vdd 0 leesquare
cloadp outp 0 100f
cloadn outn 0 100f

.control
set num_threads=1

* FULL-SUPPLY OPERATING POINT
op
let tail_op = @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[id]
set tail_op = $&tail_op

* RAMP
let supply = @vsupply[dc]
alter @vsupply[pwl] = [ 0 0 10u $&supply ]
save v(vdd) v(xdut.nbias) @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[id]
tran 20n 40u 0 50n
let tail = @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[id]
meas tran tail_12us find tail at=12u
meas tran tail_40us find tail at=40u
let err12_pct = 100*abs(tail_12us/$tail_op - 1)
let err40_pct = 100*abs(tail_40us/$tail_op - 1)

* A bias that never started or locked elsewhere misses the .op at 40 us; 2.5 times
* that error exceeds the 5% limit whenever it is above 2%
let settle_pct = err12_pct
if 2.5*err40_pct > err12_pct
  let settle_pct = 2.5*err40_pct
end
let tail_ua = $tail_op*1e6
echo "settle_pct = $&settle_pct"
echo "err12_pct = $&err12_pct"
echo "err40_pct = $&err40_pct"
echo "tail_ua = $&tail_ua"
.endc
.end
