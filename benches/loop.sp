loop: stability and operating point of the constant-overdrive bias

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vreference vrefsource 0 1.2
rreference vrefsource vref 100

* INPUTS AT REST
rsourcep inp 0 50
rsourcen inn 0 50

* CELLS
* wired as in leesquare, with the bias loop opened between the OTA output (drive) and vg
xinput inp inn gp gn vcm vdd 0 lsq_input
xcore gp gn vcm sum ref nbias ncas vdd 0 lsq_core
xsignal sum outn nbias vdd 0 lsq_output
xreplica ref outp nbias vdd 0 lsq_output
xbias vref tap da db vg nbias ncas pbias vdd 0 lsq_bias
xptat tap vdd 0 lsq_ptat
xota db da drive pbias vdd 0 lsq_ota
cloadp outp 0 100f
cloadn outn 0 100f

* PROBES
* Tian's method: a series voltage and a shunt current injection at each break.
* The vr regulator and follower loops and the tail line driver's loop are broken across their 200 ohm
* break resistors; the source shorts each, which costs under two degrees at any crossover.
vprobe vg drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0
vprobe_vr xbias.sense xbias.vr dc 0 ac 0
iprobe_vr 0 xbias.vr dc 0 ac 0
vprobe_follower xbias.shunt_gate xbias.follower_drain dc 0 ac 0
iprobe_follower 0 xbias.follower_drain dc 0 ac 0
vprobe_driver xbias.driver_gate xbias.driver_drain dc 0 ac 0
iprobe_driver 0 xbias.driver_drain dc 0 ac 0
cfreeze vg 0 1e-18

* GATE-CHARGE KICK
* 0.7 pC into the tail line over 1 ns at 1 ns, and the same charge out at 31 ns: the tails' gate
* charge as they leave or enter triode
ikick 0 nbias dc 0 pwl(0 0 1n 0 1.01n 0.7m 1.99n 0.7m 2n 0 31n 0 31.01n -0.7m 31.99n -0.7m 32n 0)

* the cell sets a starting guess on vg; drive, a separate node behind the probe, needs its own
.nodeset v(drive)=0.78

.control
set num_threads=1
save v(vg) v(drive) v(nbias) v(ncas) i(vprobe) v(xbias.vr) v(xbias.sense) i(vprobe_vr) v(xbias.follower_drain) v(xbias.shunt_gate) i(vprobe_follower) v(xbias.driver_drain) v(xbias.driver_gate) i(vprobe_driver)

* OPERATING POINT
op
let ib_ua = @m.xbias.xma.msky130_fd_pr__nfet_01v8[id]*1e6
let mb_ua = @m.xbias.xmb.msky130_fd_pr__nfet_01v8[id]*1e6
let vr_mv = v(xbias.vr)*1e3
let nbias_mv = v(nbias)*1e3
let ncas_mv = v(ncas)*1e3
let pair_p = @m.xota.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xinput_p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_n = @m.xota.xinput_n.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xinput_n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let ota_pair_margin_mv = 1e3*(pair_p + pair_n - abs(pair_p - pair_n))/2
let ota_tail_margin_mv = 1e3*(@m.xota.xtail.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xtail.msky130_fd_pr__pfet_01v8[vdsat])
echo "ota_pair_margin_mv = $&ota_pair_margin_mv"
echo "ota_tail_margin_mv = $&ota_tail_margin_mv"

* VR STAGE HEADROOM
* Vds - Vdsat of the shunt, the pair, the mirror and its cascodes (the design review, LR-7);
* the mirror's and the cascodes' figures are the worse of their two sides
let shunt_margin_mv = 1e3*(@m.xbias.xshunt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xbias.xshunt.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let ma_margin_mv = 1e3*(@m.xbias.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xma.msky130_fd_pr__nfet_01v8[vdsat])
let mb_margin_mv = 1e3*(@m.xbias.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let mirror_a = @m.xbias.xmirror_a.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xmirror_a.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_b = @m.xbias.xmirror_b.msky130_fd_pr__pfet_01v8[vds] - @m.xbias.xmirror_b.msky130_fd_pr__pfet_01v8[vdsat]
let mirror_margin_mv = 1e3*(mirror_a + mirror_b - abs(mirror_a - mirror_b))/2
let cascode_a = @m.xbias.xcascode_a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xcascode_a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cascode_b = @m.xbias.xcascode_b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xbias.xcascode_b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mirror_cascode_margin_mv = 1e3*(cascode_a + cascode_b - abs(cascode_a - cascode_b))/2
let shunt_ua = @m.xbias.xshunt.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "shunt_margin_mv = $&shunt_margin_mv"
echo "ma_margin_mv = $&ma_margin_mv"
echo "mb_margin_mv = $&mb_margin_mv"
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "mirror_cascode_margin_mv = $&mirror_cascode_margin_mv"
echo "shunt_ua = $&shunt_ua"
echo "ib_ua = $&ib_ua"
echo "vr_mv = $&vr_mv"
echo "nbias_mv = $&nbias_mv"
echo "ncas_mv = $&ncas_mv"
set mb_ua = $&mb_ua
set vr_mv = $&vr_mv
let nbias_op = v(nbias)
set nbias_op = $&nbias_op

* LOOP GAINS
* Tian's method at each break: a series voltage run, then a shunt current run
alter @vprobe[acmag] = 1
ac dec 40 100 10g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 10g
alter @iprobe[acmag] = 0

* vg is frozen by a large capacitor for the inner loops, so they are seen with the bias loop open
alter cfreeze = 1
alter @vprobe_vr[acmag] = 1
ac dec 40 100 10g
alter @vprobe_vr[acmag] = 0
alter @iprobe_vr[acmag] = 1
ac dec 40 100 10g
alter @iprobe_vr[acmag] = 0
alter @vprobe_follower[acmag] = 1
ac dec 40 100 10g
alter @vprobe_follower[acmag] = 0
alter @iprobe_follower[acmag] = 1
ac dec 40 100 10g
alter @iprobe_follower[acmag] = 0
alter @vprobe_driver[acmag] = 1
ac dec 40 100 10g
alter @vprobe_driver[acmag] = 0
alter @iprobe_driver[acmag] = 1
ac dec 40 100 10g

setplot const
let frequency = ac1.frequency
let series_bias = -ac1.v(drive)/ac1.v(vg)
let shunt_bias = -1/ac2.i(vprobe) - 1
let series_regulator = -ac3.v(xbias.vr)/ac3.v(xbias.sense)
let shunt_regulator = -1/ac4.i(vprobe_vr) - 1
let series_follower = -ac5.v(xbias.follower_drain)/ac5.v(xbias.shunt_gate)
let shunt_follower = -1/ac6.i(vprobe_follower) - 1
let series_driver = -ac7.v(xbias.driver_drain)/ac7.v(xbias.driver_gate)
let shunt_driver = -1/ac8.i(vprobe_driver) - 1

* VR STAGE OUTPUT RESISTANCE
* With vg frozen the cascoded mirror fixes MB's current, so the impedance at vr under
* current injection is that of the vr stage alone.
let rstage = mag(ac4.v(xbias.vr)[0])
let irth_pct = $mb_ua*rstage/$vr_mv/10
echo "irth_pct = $&irth_pct"
echo "rstage_ohm = $&rstage"

* MARGINS
* Phase margin is the least distance to 180 deg over every unity-gain crossing, so a ring
* at high frequency is not hidden behind the first crossing; gain margin is the least loss
* where the phase passes an odd multiple of 180 deg.
let phase_margins = vector(4)
set index = 0
foreach stage bias regulator follower driver
  let loop = (series_$stage*shunt_$stage - 1)/(series_$stage + shunt_$stage + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let margin = 360
  let gain_margin = 100
  let crossover = 0
  let k = 1
  while k lt length(gain)
    if gain[k-1]*gain[k] le 0
      let share = gain[k-1]/(gain[k-1] - gain[k] + 1e-12)
      let crossing = phase[k-1] + share*(phase[k] - phase[k-1])
      let wrapped = crossing - 360*floor((crossing + 180)/360)
      if 180 - abs(wrapped) lt margin
        let margin = 180 - abs(wrapped)
      end
      if crossover eq 0
        let crossover = frequency[k-1]*(frequency[k]/frequency[k-1])^share
      end
    end
    if floor((phase[k-1] + 180)/360) ne floor((phase[k] + 180)/360)
      if -gain[k] lt gain_margin
        let gain_margin = -gain[k]
      end
    end
    let k = k + 1
  end
  let phase_margins[$index] = margin
  let crossover_mhz = crossover/1e6
  echo "pm_{$stage}_deg = $&margin"
  echo "gm_{$stage}_db = $&gain_margin"
  echo "crossover_{$stage}_mhz = $&crossover_mhz"
  let next = $index + 1
  set index = $&next
end

* FIGURES
* pm_deg is the bias loop's; pm_vr_deg is the worse of the two loops that hold vr; the driver's
* is pm_driver_deg, above
let pm_deg = phase_margins[0]
let pm_vr_deg = phase_margins[1]
if phase_margins[2] lt pm_vr_deg
  let pm_vr_deg = phase_margins[2]
end
echo "pm_deg = $&pm_deg"
echo "pm_vr_deg = $&pm_vr_deg"

* KICK SETTLING
* The time from each kick's start until nbias stays within 0.5% of the .op value, in a 30 ns window
* each. A line still outside at the window's end reads 1000 ns, and one that never leaves the band
* fails its measure.
alter cfreeze = 1e-18
tran 50p 60n
let error = abs(v(nbias) - $nbias_op)
let band = 0.005*$nbias_op
meas tran kick_in_last when error=band cross=last from=0 to=30n
meas tran kick_out_last when error=band cross=last from=30n to=60n
meas tran kick_in_peak max error from=0 to=30n
meas tran kick_out_peak max error from=30n to=60n
meas tran kick_in_end find error at=30n
meas tran kick_out_end find error at=60n
let settle_kick_ns = (kick_in_last - 1n)*1e9
let settle_kick_out_ns = (kick_out_last - 31n)*1e9
if kick_in_end gt band
  let settle_kick_ns = 1000
end
if kick_out_end gt band
  let settle_kick_out_ns = 1000
end
let kick_peak_mv = kick_in_peak*1e3
let kick_out_peak_mv = kick_out_peak*1e3
echo "settle_kick_ns = $&settle_kick_ns"
echo "settle_kick_out_ns = $&settle_kick_out_ns"
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_out_peak_mv = $&kick_out_peak_mv"
.endc
.end
