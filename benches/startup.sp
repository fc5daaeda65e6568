startup: bias settling after a 10 us supply ramp, with a prompt and a late reference

* SUPPLY AND REFERENCE
* the supply holds vdd for the .op and is given its 10 us ramp before the transients, since a
* transient-op fallback of the .op would otherwise follow the ramp to a supply near zero
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
* vref is a reference on the same supply: it follows vdd up to its 1.2 V clamp, behind 100 ohm.
* reference_start is the reference's own start: at 1.2 V in the prompt case, and in the late
* case held at zero to 14 us and up at 15 us, 5 us after the supply (the design review, LR-6)
vstart reference_start 0 dc 1.2 pwl(0 1.2 1 1.2)
breference vrefsource 0 v = min(min(v(vdd), v(reference_start)), 1.2)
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
* The signal follower's sink stands for the tails: it mirrors the same gate line, and the drawn
* core's devices are renumbered by extraction, so they can't be probed
op
let sink_op = @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[id]
let vr_op = v(xdut.xbias.vr)
let ptat_op = @m.xdut.xptat.xwide.msky130_fd_pr__nfet_01v8[id]
set sink_op = $&sink_op
set vr_op = $&vr_op
set ptat_op = $&ptat_op

* A dead PTAT cell leaves the main loop alive at a lower vr, equal in .op and transient, so an
* .op with the PTAT branch under half its 0.94 uA design current fails both cases by itself
set dead = 0
if $ptat_op lt 0.47e-6
  echo "startup: the .op has a dead PTAT cell"
  set dead = 1
end

* RAMPS
* settle: vref rises with vdd, checked 2 us after the supply ramp ends (12 us).
* settle_late: the late reference, checked 2 us after it settles (17 us).
* Each tran is a new plot, so what the cases share is kept in variables, not vectors.
let supply = @vsupply[dc]
alter @vsupply[pwl] = [ 0 0 10u $&supply ]
save v(vdd) v(vref) v(xdut.nbias) v(xdut.xbias.vr) @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[id] @m.xdut.xptat.xwide.msky130_fd_pr__nfet_01v8[id]
set check = 12u
foreach case settle settle_late
  tran 20n 40u 0 50n
  let sink = @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[id]
  let ptat = @m.xdut.xptat.xwide.msky130_fd_pr__nfet_01v8[id]
  meas tran {$case}_sink_check find sink at=$check
  meas tran {$case}_sink_40us find sink at=40u
  meas tran {$case}_vr_check find v(xdut.xbias.vr) at=$check
  meas tran {$case}_vr_40us find v(xdut.xbias.vr) at=40u
  meas tran {$case}_ptat_check find ptat at=$check
  meas tran {$case}_ptat_40us find ptat at=40u

* SETTLING
* Each of the sink current, vr and the PTAT branch current is compared with the .op. A bias that
* never started or locked elsewhere misses the .op at 40 us; 2.5 times that error exceeds the 5%
* limit whenever it is above 2%. The figure is the worst of the three.
  let error_check = vector(3)
  let error_40us = vector(3)
  let error_check[0] = 100*abs({$case}_sink_check/$sink_op - 1)
  let error_check[1] = 100*abs({$case}_vr_check/$vr_op - 1)
  let error_check[2] = 100*abs({$case}_ptat_check/$ptat_op - 1)
  let error_40us[0] = 100*abs({$case}_sink_40us/$sink_op - 1)
  let error_40us[1] = 100*abs({$case}_vr_40us/$vr_op - 1)
  let error_40us[2] = 100*abs({$case}_ptat_40us/$ptat_op - 1)
  let settle = error_check
  let k = 0
  while k lt 3
    if 2.5*error_40us[k] gt error_check[k]
      let settle[k] = 2.5*error_40us[k]
    end
    let k = k + 1
  end
  let settle_worst = vecmax(settle)
  if $dead eq 1
    let settle_worst = 100
  end
  let check_error = vecmax(error_check)
  let final_error = vecmax(error_40us)
  echo "{$case}_pct = $&settle_worst"
  echo "{$case}_check_pct = $&check_error"
  echo "{$case}_40us_pct = $&final_error"

* LATE REFERENCE NEXT
  set check = 17u
  alter @vstart[pwl] = [ 0 0 14u 0 15u 1.2 ]
end

let sink_ua = $sink_op*1e6
let vr_mv = $vr_op*1e3
let ptat_ua = $ptat_op*1e6
echo "sink_ua = $&sink_ua"
echo "vr_mv = $&vr_mv"
echo "ptat_ua = $&ptat_ua"
.endc
.end
