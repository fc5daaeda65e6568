* Headroom probes: least Vds - Vdsat over a transient of the tails (DR-5) and the follower sinks (DR-6)

.save v(inp) v(inn) v(outp) v(outn)
.save @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsignal.xsink.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xreplica.xsink.msky130_fd_pr__nfet_01v8[vdsat]

* TAIL AND CASCODE PROBES
* Extraction renumbers the core's devices, so one finger of each tail and cascode is copied in the
* bench instead: its terminals follow the core's nets through controlled sources, so it sees the same
* voltages, gives their Vdsat and draws nothing from the core.
.save v(xdut.nbias) v(xdut.ncas) v(xdut.xcore.tail1) v(xdut.xcore.tail2) v(xdut.xcore.source1) v(xdut.xcore.source2)
egate_tail probe_nbias 0 xdut.nbias 0 1
egate_cascode probe_ncas 0 xdut.ncas 0 1
etail1 probe_tail1 0 xdut.xcore.tail1 0 1
etail2 probe_tail2 0 xdut.xcore.tail2 0 1
esource1 probe_source1 0 xdut.xcore.source1 0 1
esource2 probe_source2 0 xdut.xcore.source2 0 1
xprobe_tail1 probe_tail1 probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=24.25 l=1.89 nf=1 ad=7.033 as=7.033 pd=49.08 ps=49.08
xprobe_tail2 probe_tail2 probe_nbias 0 0 sky130_fd_pr__nfet_01v8 w=24.25 l=1.89 nf=1 ad=7.033 as=7.033 pd=49.08 ps=49.08
xprobe_cascode1 probe_source1 probe_ncas probe_tail1 0 sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
xprobe_cascode2 probe_source2 probe_ncas probe_tail2 0 sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
.save @m.xprobe_tail1.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_tail2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xprobe_cascode1.msky130_fd_pr__nfet_01v8[vdsat] @m.xprobe_cascode2.msky130_fd_pr__nfet_01v8[vdsat]
