.subckt lsq_output in out nbias vdd vss load_length=32.64

* LOAD
* load_length 32.64 gives RL = 1.33 kohm and 109 mV out at 250 mV in at tt; the replica's instance takes
* 63.5, 21/11 times RL at the same width, since its units carry 11/21 of the main units' current
xload vdd in vss sky130_fd_pr__res_high_po w=8.3 l={load_length}   $ 271 um2, above the 197 um2 of the 2 kohm load, for matching

* FOLLOWER
* Regular threshold for its lower Avt. The lower RL leaves room on the summing pole for 1.5 times the
* area. Short and wide for a low Vgs, so the sink keeps its headroom at ss_cold under the larger drop:
* 90/0.5 of the same area left 109 mV there; 128/0.35 left more but took the envelope to 601 MHz at ss_hot.
xfollower vdd in source vss sky130_fd_pr__nfet_01v8 w=110 l=0.4 nf=11 ad=17.4 as=17.4 pd=123.48 ps=123.48   $ 44 um2, 0.51 mV sigma (LVT at 20 um2: 1.22 mV)

* SINK
xsink source nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2.52 nf=8 ad=8.7 as=10.875 pd=62.32 ps=77.9   $ 145 to 223 uA over the corners, 172 uA at tt; 151 um2 for offset (0.27 mV sigma), long L for output resistance

* LOW-PASS
xfilter source out vss sky130_fd_pr__res_high_po w=2.85 l=1.5   $ 310 ohm
xfilter_cap out vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4   $ 25 fF, with the follower and a 100 fF load; 34 fF cost 9 MHz of envelope at ss_hot and no 2f rejection

cwire_in in vss 5f   $ estimate
cwire_source source vss 3f   $ estimate

.ends
