* Stand-ins for the core bench: lsq_core sinks fixed currents from sum and ref, and the kit's
* nfet and res_high_po are resistors, so the bench runs without the kit
.param sum_current=100u ref_current=101.1u
.subckt lsq_core gp gn vcm sum ref nbias ncas vdd vss
isum sum vss dc {sum_current}
iref ref vss dc {ref_current}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
rchannel d s 10k
.ends
.subckt sky130_fd_pr__res_high_po p n b w=1 l=1
rbody p n 1k
.ends
