.subckt lsq_core gp gn vcm sum ref nbias ncas vdd vss

* MAIN SQUARER
* unit devices: gm/ID 10.7 and fT 2.8 GHz at 6.4 uA/um (tables); WL 5.4 um2 for offset
xm1 sum gp source1 vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.63 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
xm2 sum gn source2 vss sky130_fd_pr__nfet_01v8 w=8.6 l=0.63 nf=1 ad=2.494 as=2.494 pd=17.78 ps=17.78
* shifters: n = 20 fingers of the unit device, one instance each; drains outside so the sources load source1 and source2 less
xm3 vdd gn source1 vss sky130_fd_pr__nfet_01v8 w=172 l=0.63 nf=20 ad=27.434 as=24.94 pd=195.58 ps=177.8
xm4 vdd gp source2 vss sky130_fd_pr__nfet_01v8 w=172 l=0.63 nf=20 ad=27.434 as=24.94 pd=195.58 ps=177.8

* MAIN TAILS
* One finger, 24.25/1.89 at 1.5 IB, in main and replica tails alike, so the replica's 2 fingers copy the
* main 14 at every corner; another length in the replica tails alone moved their copy by up to 3.6% of 2IB
* over the corners. 8.5 times the unit's area a finger, for the replica tails' offset. The width sets IB
* at tt; against the bias device's 0.63 um finger the copy follows the corner a little. Vdsat is 45 mV
* above the unit finger's (0.21 V at tt), taken from the tails' headroom.
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=339.5 l=1.89 nf=14 ad=49.228 as=56.26 pd=343.56 ps=392.64
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=339.5 l=1.89 nf=14 ad=49.228 as=56.26 pd=343.56 ps=392.64
* cascodes at minimum length: Vdsat 0.07 V at 6.5 uA/um (tables). A wider or longer cascode loads
* source1 and source2 and costs about 0.6 dB of conversion at 3.5 GHz.
xcascode1 source1 ncas tail1 vss sky130_fd_pr__nfet_01v8 w=180.6 l=0.15 nf=21 ad=27.434 as=27.434 pd=195.58 ps=195.58
xcascode2 source2 ncas tail2 vss sky130_fd_pr__nfet_01v8 w=180.6 l=0.15 nf=21 ad=27.434 as=27.434 pd=195.58 ps=195.58

* REPLICA SQUARER
* n = 2 halves at zero input; the pair splits its tail by width, so M5 and M6 carry IB like M1 and M2.
* The split depends only on the ratio within each pair, so the replica's pairs need not share the unit's
* density. Twice the unit's width and four times its length, eight times its area at half its W/L,
* where the lower gm/ID also shrinks the current error of a millivolt.
xm5 replica_drain vcm source3 vss sky130_fd_pr__nfet_01v8 w=17.2 l=2.52 nf=2 ad=2.494 as=4.988 pd=17.78 ps=35.56   $ 43 um2, 0.52 mV sigma
xm6 replica_drain vcm source4 vss sky130_fd_pr__nfet_01v8 w=17.2 l=2.52 nf=2 ad=2.494 as=4.988 pd=17.78 ps=35.56
xm7 vdd vcm source3 vss sky130_fd_pr__nfet_01v8 w=34.4 l=2.52 nf=4 ad=4.988 as=7.482 pd=35.56 ps=53.34
xm8 vdd vcm source4 vss sky130_fd_pr__nfet_01v8 w=34.4 l=2.52 nf=4 ad=4.988 as=7.482 pd=35.56 ps=53.34
* The shifters' drains sit RL*2IB above the units', so a shifter unit carries a little more than its unit
* device, and an n = 2 pair loses less of its current to that than the n = 20 pair. This drop lowers the
* replica units' Vds until the replica's standing current equals the main squarer's at tt; as a res_high_po
* it tracks RL*IB over the corners. On the drawn core 0.15 to 0.25% of 2IB remain at ss and ff, of
* opposite signs.
xreplica_drop ref replica_drain vss sky130_fd_pr__res_high_po w=2.85 l=23.8   $ 2.97 kohm, 1.5 RL: the longer replica units lose less current to their shifters

* REPLICA TAILS
xtail3 tail3 nbias vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2 ad=7.033 as=14.065 pd=49.08 ps=98.16   $ 92 um2, 0.35 mV sigma
xtail4 tail4 nbias vss vss sky130_fd_pr__nfet_01v8 w=48.5 l=1.89 nf=2 ad=7.033 as=14.065 pd=49.08 ps=98.16
xcascode3 source3 ncas tail3 vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3 ad=4.988 as=4.988 pd=35.56 ps=35.56
xcascode4 source4 ncas tail4 vss sky130_fd_pr__nfet_01v8 w=25.8 l=0.15 nf=3 ad=4.988 as=4.988 pd=35.56 ps=35.56

.ends
