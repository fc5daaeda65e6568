.subckt lsq_output in out nbias vdd vss load_length=31.5

* LOAD
* load_length 31.5 gives RL = 1.28 kohm and 109 mV out at 250 mV in at tt; the replica's instance takes
* 61.31, 21/11 times RL at the same width, since its units carry 11/21 of the main units' current
xload vdd in vss sky130_fd_pr__res_high_po w=8.3 l={load_length}   $ 261 um2, above the 197 um2 of the 2 kohm load, for matching

* FOLLOWER
* Regular threshold for its lower Avt. The lower RL leaves room on the summing pole for 1.5 times the
* area. Short and wide for a low Vgs, so the sink keeps its headroom at ss_cold under the larger drop:
* 90/0.5 of the same area left 109 mV there, 128/0.35 leaves 126 mV.
xfollower vdd in source vss sky130_fd_pr__nfet_01v8 w=128 l=0.35 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22   $ 45 um2, 0.50 mV sigma (LVT at 20 um2: 1.22 mV)

* SINK
xsink source nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2.52 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9   $ 145 to 223 uA over the corners, 172 uA at tt; 151 um2 for offset (0.27 mV sigma), long L for output resistance

* LOW-PASS
xfilter source out vss sky130_fd_pr__res_high_po w=2.85 l=1.5   $ 310 ohm
xfilter_cap out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF; pole 1.35 GHz with the follower and a 100 fF load

cwire_in in vss 5f   $ estimate
cwire_source source vss 3f   $ estimate

.ends
