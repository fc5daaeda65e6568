.subckt lsq_output in out nbias vdd vss

* LOAD
xload vdd in vss sky130_fd_pr__res_high_po w=5.7 l=34.6   $ 2.0 kohm, 108 mV out at 250 mV in at tt; 5.7 wide for matching (0.16% sigma)

* FOLLOWER
* Regular threshold for its lower Avt. A larger follower would buy offset at the cost of the summing
* pole: 30 um2 leaves the envelope at 666 MHz at ss_hot, and 42 um2 (0.7 um long) at 555 MHz.
xfollower vdd in source vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 30 um2, 0.67 mV sigma (LVT at 20 um2: 1.22 mV)

* SINK
xsink source nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2.52 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9   $ 145 to 223 uA over the corners, 172 uA at tt; 151 um2 for offset (0.27 mV sigma), long L for output resistance

* LOW-PASS
xfilter source out vss sky130_fd_pr__res_high_po w=2.85 l=1.5   $ 310 ohm
xfilter_cap out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF; pole 1.35 GHz with the follower and a 100 fF load

cwire_in in vss 5f   $ estimate
cwire_source source vss 3f   $ estimate

.ends
