.subckt lsq_ptat out vdd vss

* PTAT PAIR
* the wide device's source sits on the resistor at 1:8 density, so the resistor carries a PTAT
* voltage near 69 mV at 27 C (about 1.27 Ut ln 8, nearly proportional to T from -40 to 85 C)
xunit unit unit vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ 80 um2, 0.38 mV sigma; 0.03 uA/um, gm/ID 23 (op at tt); L = 2 keeps the drain's pull on the threshold small
xwide wide unit degenerate vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=46.4 as=49.3 pd=329.28 ps=349.86   $ eight units in one instance
xdegenerate1 degenerate vss vss sky130_fd_pr__res_high_po w=0.69 l=310   $ 75 kohm with its twin, 0.93 uA at 27 C; the divider's width, so that vr's PTAT share is a ratio of matched resistors. A third of vr held the hot corners up and the cold ones down once the line driver copied the tails exactly; a quarter centres them
xdegenerate2 degenerate vss vss sky130_fd_pr__res_high_po w=0.69 l=310   $ two strips, 0.12% sigma

* PMOS MIRROR
xmirror_unit unit wide vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 320 um2, 0.33 mV sigma; 0.065 uA/um, gm/ID 10 (op at tt), so that wide stays 0.3 V above the resistor at ss_cold
xmirror_wide wide wide vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmirror_out out wide vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=16 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ into the divider tap; a 1% error here moves vr by 0.27 mV

* START-UP
* pushes current into unit and pulls the mirror on while unit is below a threshold; off once the pair conducts.
* The load must stay under the sense's current at lock at every corner: a pull from wide instead
* of vdd held a second state at ss_cold, with unit and wide tied and the pair nearly off
xstart_load_top stack vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ two in series, 0.3 to 0.95 uA over the corners
xstart_load startup vss stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xstart_sense startup unit vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ two units: twice the pair's current at lock, 1.8 to 3.5 uA
xstart_pull vdd startup unit vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_mirror wide startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ also pulls the mirror's gate down: the branch current alone took 4 us to slew its 5 pF

* CONVERGENCE
.nodeset v(unit)=0.5 v(wide)=0.6 v(degenerate)=0.069 v(startup)=0.007 v(stack)=1.58

* WIRING
cwire_out out vss 10f   $ estimate, run to the divider tap
.ends
