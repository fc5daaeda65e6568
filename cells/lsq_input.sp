.subckt lsq_input inp inn gp gn vcm vdd vss

* COUPLING
* The metal3 bottom plate (c1) goes on the pad side, so its substrate capacitance loads the source and not the gate.
xcouple_p gp inp sky130_fd_pr__cap_mim_m3_1 w=55 l=55   $ 6.1 pF, 16 times the gate load at 4.8 GHz
xcouple_n gn inn sky130_fd_pr__cap_mim_m3_1 w=55 l=55
cbottom_p inp vss 47f   $ estimate
cbottom_n inn vss 47f   $ estimate

* COMMON-MODE DIVIDER
xtop vdd vcm vss sky130_fd_pr__res_high_po w=0.69 l=42.5   $ 20 kohm
xbottom vcm vss vss sky130_fd_pr__res_high_po w=0.69 l=389.7   $ 180 kohm, vcm at 0.90 vdd for 9 uA, tail headroom at ss_cold

* GATE FEEDS
xfeed_p vcm gp vss sky130_fd_pr__res_high_po w=0.69 l=42   $ 20 kohm, high-pass corner 1.4 MHz
xfeed_n vcm gn vss sky130_fd_pr__res_high_po w=0.69 l=42

.ends
