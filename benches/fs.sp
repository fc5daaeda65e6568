fs: full-scale input range at 3.5 GHz
.include frontend.inc
.include margins.inc
.include fullscale.inc

.control
if $fullscale_value gt 0
  * HEADROOM AT FULL SCALE
  * Least Vds - Vdsat over each of the two levels around full scale, interpolated to full scale
  setplot tran1
  let tail_one = v(xdut.xcore.tail1) - @m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_two = v(xdut.xcore.tail2) - @m.xprobe_tail2.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_one = v(xdut.xcore.source1) - v(xdut.xcore.tail1) - @m.xprobe_cascode1.msky130_fd_pr__nfet_01v8[vdsat]
  let cascode_two = v(xdut.xcore.source2) - v(xdut.xcore.tail2) - @m.xprobe_cascode2.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_one = @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_two = @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let tails = (tail_one + tail_two - abs(tail_one - tail_two))/2
  let cascodes = (cascode_one + cascode_two - abs(cascode_one - cascode_two))/2
  let tails = (tails + cascodes - abs(tails - cascodes))/2
  let sinks = (sink_one + sink_two - abs(sink_one - sink_two))/2
  let outside_below = 1 - (time ge ($above_value - 1)*$level_seconds)*(time lt $above_value*$level_seconds)
  let outside_above = 1 - (time ge $above_value*$level_seconds)*(time lt ($above_value + 1)*$level_seconds)
  let share = ($fullscale_value - $below_amp_value)/($above_amp_value - $below_amp_value)
  let tail_below = vecmin(tails + outside_below)
  let sink_below = vecmin(sinks + outside_below)
  let tail_margin_mv = 1e3*(tail_below + share*(vecmin(tails + outside_above) - tail_below))
  let sink_margin_mv = 1e3*(sink_below + share*(vecmin(sinks + outside_above) - sink_below))
  print tail_margin_mv sink_margin_mv

  let fs_mv = $fullscale_value*1000
  print fs_mv
  let k_gain = $gain_value
  print k_gain
else
  echo "fs: output never fell 10% below the square law up to the last level"
end
.endc
.end
