.subckt lsq_output in out nbias vdd vss

* LOAD
xload vdd in vss sky130_fd_pr__res_high_po w=2.85 l=15.2   $ 1.85 kohm, 107 mV out at 250 mV in at tt; 2.85 wide for matching

* FOLLOWER
* A wider follower would buy offset at the cost of the summing pole, which sits near 1.5 GHz at 20 um2.
xfollower vdd in source vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ 20 um2 for offset; LVT at 4.3 uA/um, gm/ID 14 and fT 3.3 GHz (tables), for sink headroom

* SINK
xsink source nbias vss vss sky130_fd_pr__nfet_01v8 w=36 l=1.26 nf=4 ad=5.22 as=7.83 pd=37.16 ps=55.74   $ 150 to 170 uA at the unit gate voltage, Vdsat 0.17 V (tables); long L for output resistance

* LOW-PASS
xfilter source out vss sky130_fd_pr__res_high_po w=2.85 l=1.5   $ 310 ohm
xfilter_cap out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4   $ 34 fF; pole 1.35 GHz with the follower and a 100 fF load

cwire_in in vss 5f   $ estimate
cwire_source source vss 3f   $ estimate

.ends
