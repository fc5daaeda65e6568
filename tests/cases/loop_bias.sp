* Stand-ins for the loop bench's headroom and kick figures: every probed device sits on its own nodes
* at a set Vds and overdrive, and is a level-1 NMOS, whose Vdsat is its overdrive (the kit's PMOS also
* report Vds and Vdsat as magnitudes). The tail line is a resistor and capacitor to a set level, so a
* kick decays with their time constant. The loop nodes are bare resistors: the bench's loop figures
* are not read from this stand-in.
.param shunt_vds=0.3 shunt_overdrive=0.1 ma_vds=0.3 ma_overdrive=0.1 mb_vds=0.3 mb_overdrive=0.1
.param mirror_a_vds=0.3 mirror_a_overdrive=0.1 mirror_b_vds=0.3 mirror_b_overdrive=0.1
.param cascode_a_vds=0.3 cascode_a_overdrive=0.1 cascode_b_vds=0.3 cascode_b_overdrive=0.1
.param nbias_level=0.8 nbias_tau=2n

.model standin_nmos nmos level=1 vto=0.5 kp=2e-4
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b standin_nmos w=1u l=1u
.ends
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b standin_nmos w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b standin_nmos w=1u l=1u
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8_lvt d g s b standin_nmos w=1u l=1u
.ends

.subckt lsq_bias vref tap da db vg nbias ncas pbias vdd vss
vshunt_drain shunt_drain vss {shunt_vds}
vshunt_gate shunt_gate_set vss {0.5 + shunt_overdrive}
xshunt shunt_drain shunt_gate_set vss vss sky130_fd_pr__nfet_01v8_lvt
vma_drain ma_drain vss {ma_vds}
vma_gate ma_gate vss {0.5 + ma_overdrive}
xma ma_drain ma_gate vss vss sky130_fd_pr__nfet_01v8
vmb_drain mb_drain vss {mb_vds}
vmb_gate mb_gate vss {0.5 + mb_overdrive}
xmb mb_drain mb_gate vss vss sky130_fd_pr__nfet_01v8
vmirror_a_drain mirror_a_drain vss {mirror_a_vds}
vmirror_a_gate mirror_a_gate vss {0.5 + mirror_a_overdrive}
xmirror_a mirror_a_drain mirror_a_gate vss vss sky130_fd_pr__pfet_01v8
vmirror_b_drain mirror_b_drain vss {mirror_b_vds}
vmirror_b_gate mirror_b_gate vss {0.5 + mirror_b_overdrive}
xmirror_b mirror_b_drain mirror_b_gate vss vss sky130_fd_pr__pfet_01v8
vcascode_a_drain cascode_a_drain vss {cascode_a_vds}
vcascode_a_gate cascode_a_gate vss {0.5 + cascode_a_overdrive}
xcascode_a cascode_a_drain cascode_a_gate vss vss sky130_fd_pr__pfet_01v8_lvt
vcascode_b_drain cascode_b_drain vss {cascode_b_vds}
vcascode_b_gate cascode_b_gate vss {0.5 + cascode_b_overdrive}
xcascode_b cascode_b_drain cascode_b_gate vss vss sky130_fd_pr__pfet_01v8_lvt
* LOOP NODES
rvr vr vss 1k
rsense sense vss 1k
rfollower follower_drain vss 1k
rshunt_gate shunt_gate vss 1k
rdriver_drain driver_drain vss 1k
rdriver_gate driver_gate vss 1k
* TAIL LINE
rnbias nbias line 1k
vline line vss {nbias_level}
cnbias nbias vss {nbias_tau/1k}
rncas ncas vss 1k
rda da vss 1k
rdb db vss 1k
rtap tap vss 1k
rpbias pbias vss 1k
rvref vref vss 1k
.ends

.subckt lsq_ota inp inn out pbias vdd vss
vpair_drain pair_drain vss 0.6
vpair_gate pair_gate vss 0.7
xinput_p pair_drain pair_gate vss vss sky130_fd_pr__pfet_01v8_lvt
xinput_n pair_drain pair_gate vss vss sky130_fd_pr__pfet_01v8_lvt
xtail pair_drain pair_gate vss vss sky130_fd_pr__pfet_01v8
rout out vss 1k
.ends

.subckt lsq_input inp inn gp gn vcm vdd vss
rp inp gp 1k
rn inn gn 1k
rcm vcm vss 1k
.ends

.subckt lsq_core gp gn vcm sum ref nbias ncas vdd vss
rsum sum vdd 1k
rref ref vdd 1k
.ends

.subckt lsq_output in out nbias vdd vss
rout in out 1k
.ends

.subckt lsq_ptat out vdd vss
rout out vss 1k
.ends
