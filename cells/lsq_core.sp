.subckt lsq_core gp gn vcm sum ref nbias ncas vdd vss

* MAIN SQUARER
* unit devices: gm/ID 10.9 and fT 2.0 GHz at 5.16 uA/um (tables), the bias unit's density per square
* n = 10: the unit is 21/11 times the bias unit's W/L at its density, so the tails keep 21 IB a side
* and the unit's area, its offset, grows as the shifters shrink. 0.75 um long, not the bias unit's
* 0.63 um, for 1.42 times the area again: offset sigma fell from 2.40 to about 2.1% at ss_hot, for an
* fT lower by about a third and 1.33 times the input capacitance. Two 9.775 um fingers, the shifters'
* finger, so unit and shifter share one model bin.
xm1 sum gp source1 vss sky130_fd_pr__nfet_01v8 w=19.55 l=0.75 nf=2 ad=2.835 as=5.67 pd=20.13 ps=40.26   $ 14.7 um2, 0.88 mV sigma
xm2 sum gn source2 vss sky130_fd_pr__nfet_01v8 w=19.55 l=0.75 nf=2 ad=2.835 as=5.67 pd=20.13 ps=40.26
* shifters: n = 10 units in 20 fingers, one instance each; drains outside so the sources load source1 and source2 less
xm3 vdd gn source1 vss sky130_fd_pr__nfet_01v8 w=195.5 l=0.75 nf=20 ad=31.182 as=28.348 pd=221.43 ps=201.3
xm4 vdd gp source2 vss sky130_fd_pr__nfet_01v8 w=195.5 l=0.75 nf=20 ad=31.182 as=28.348 pd=221.43 ps=201.3

* MAIN TAILS
* One finger, 24.25/1.89 at 1.5 IB, in main and replica tails alike, so the replica's 2 fingers copy the
* main 14 at every corner; another length in the replica tails alone moved their copy by up to 3.6% of 2IB
* over the corners. 8.5 times the bias unit's area a finger, for the replica tails' offset. nbias comes
* from one such finger at 1.5 IB in the bias block's line driver, so the tails copy IB 21 times at every
* corner. Vdsat is 45 mV above the unit finger's (0.21 V at tt), taken from the tails' headroom.
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=339.5 l=1.89 nf=14 ad=49.228 as=56.26 pd=343.56 ps=392.64
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=339.5 l=1.89 nf=14 ad=49.228 as=56.26 pd=343.56 ps=392.64
* cascodes at minimum length: Vdsat 0.07 V at 6.5 uA/um (tables). A wider or longer cascode loads
* source1 and source2 and costs about 0.6 dB of conversion at 3.5 GHz.
xcascode1 source1 ncas tail1 vss sky130_fd_pr__nfet_01v8 w=180.6 l=0.15 nf=21 ad=27.434 as=27.434 pd=195.58 ps=195.58
xcascode2 source2 ncas tail2 vss sky130_fd_pr__nfet_01v8 w=180.6 l=0.15 nf=21 ad=27.434 as=27.434 pd=195.58 ps=195.58

* REPLICA SQUARER
* n = 2 halves at zero input, at the present current: the pair splits its 3 IB tail by width, so M5 and
* M6 carry IB against the main units' 21/11 IB, and the replica's load is 21/11 times RL for the same
* drop. A replica grown with the unit would cost about 0.3 mA. The split depends only on the ratio
* within each pair, so the replica's pairs need not share the unit's density. Four times the unit's
* length, where the lower gm/ID also shrinks the current error of a millivolt.
xm5 replica_drain vcm source3 vss sky130_fd_pr__nfet_01v8 w=19.55 l=2.52 nf=2 ad=2.835 as=5.67 pd=20.13 ps=40.26   $ 49 um2, 0.48 mV sigma
xm6 replica_drain vcm source4 vss sky130_fd_pr__nfet_01v8 w=19.55 l=2.52 nf=2 ad=2.835 as=5.67 pd=20.13 ps=40.26
xm7 vdd vcm source3 vss sky130_fd_pr__nfet_01v8 w=39.1 l=2.52 nf=4 ad=5.67 as=8.504 pd=40.26 ps=60.39
xm8 vdd vcm source4 vss sky130_fd_pr__nfet_01v8 w=39.1 l=2.52 nf=4 ad=5.67 as=8.504 pd=40.26 ps=60.39
* The shifters' drains sit a load drop above the units', so a shifter unit carries a little more than
* its unit device, and the long n = 2 pair loses less of its current to that than the n = 10 pair. This
* drop lowers the replica units' Vds until the replica's scaled current equals the main squarer's; as a
* res_high_po it tracks the loads over the corners. The drawn core reads -0.15 to -0.02% of 2I_u
* over the five corners with the loads in the core bench.
xreplica_drop ref replica_drain vss sky130_fd_pr__res_high_po w=2.85 l=17.5   $ 2.2 kohm, 1.6 RL

* REPLICA TAILS
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2 ad=7.033 as=14.065 pd=49.08 ps=98.16   $ 92 um2, 0.35 mV sigma
xtail4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2 ad=7.033 as=14.065 pd=49.08 ps=98.16
xcascode3 source3 ncas tail3 vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3 ad=4.988 as=4.988 pd=35.56 ps=35.56
xcascode4 source4 ncas tail4 vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3 ad=4.988 as=4.988 pd=35.56 ps=35.56

* DUMMIES
* Each end of a drawn run is a dummy finger with its gate and outer side on vss and its inner side on
* the run's end strip, so that each working finger has a gate on either side; sized as their rows.
xdummy_source1 source1 vss vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=0.75 nf=2
xdummy_source2 source2 vss vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=0.75 nf=2
xdummy_source3 source3 vss vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=2.52 nf=2
xdummy_source4 source4 vss vss vss sky130_fd_pr__nfet_01v8 w=19.55 l=2.52 nf=2
xdummy_vdd vdd vss vss vss sky130_fd_pr__nfet_01v8 w=39.1 l=2.52 nf=4
xdummy_tail1 tail1 vss vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2
xdummy_tail2 tail2 vss vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2
xdummy_tail4 tail4 vss vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2
xdummy_cascode_source1 source1 vss vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1
xdummy_cascode_source2 source2 vss vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1
xdummy_cascode_source3 source3 vss vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1
xdummy_cascode_source4 source4 vss vss vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.15 nf=1
xdummy_cascode_tail1 tail1 vss vss vss sky130_fd_pr__nfet_01v8 w=77.4 l=0.15 nf=9
xdummy_cascode_tail2 tail2 vss vss vss sky130_fd_pr__nfet_01v8 w=77.4 l=0.15 nf=9
xdummy_cascode_tail3 tail3 vss vss vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3
xdummy_cascode_tail4 tail4 vss vss vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3

.ends
