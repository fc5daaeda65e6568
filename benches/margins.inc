* Headroom probes: least Vds - Vdsat over a transient of the tails (DR-5) and the follower sinks (DR-6)

.save v(inp) v(inn) v(outp) v(outn)
.save @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xtail2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xtail2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xcascode1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcascode1.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xcore.xcascode2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xcascode2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vdsat]
