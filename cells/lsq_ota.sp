.subckt lsq_ota inp inn out pbias vdd vss

* INPUT PAIR
* LVT, since da and db sit only a regular Vsg below vdd
xinput_p mirror inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 0.6 uA/um: gm/ID 11, Vdsat 0.15 V (tables)
xinput_n out inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOAD
xload_p mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.4 uA/um, Vdsat 0.18 V (tables)
xload_n out mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA at 0.6 uA/um (tables) from the tail reference; sets the loop crossover near 1 MHz

cwire_out out vss 5f   $ estimate
.ends
