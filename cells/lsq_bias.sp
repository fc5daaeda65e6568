.subckt lsq_bias vref tap da db vg nbias ncas pbias vdd vss

* vr = beta * vref plus the PTAT current times the tap's resistance; beta is the full-scale trim
.param beta = 0.0508 divider_length = 950

* CONSTANT-OVERDRIVE PAIR
* MA is two units and MB eight, at IB a unit: the pair's mismatch sets most of the full-scale spread,
* and one instance of n units has the mismatch of n independent units (1.0 and 0.5 mV sigma)
xma da vg vss vss sky130_fd_pr__nfet_01v8 w=17.2 l=0.63 nf=2 ad=2.494 as=4.988 pd=17.78 ps=35.56   $ 6.9 uA/um: gm/ID 10.3, Vdsat 0.16 V (tables)
xmb db vg vr vss sky130_fd_pr__nfet_01v8 w=68.8 l=0.63 nf=8 ad=9.976 as=12.47 pd=71.12 ps=88.9   $ a quarter of the density: gm/ID 16.7 (tables)

* PMOS MIRROR
* wide-swing: both gates on da, so MA's drain sits a Vsg below vdd and the cascodes take no headroom
xmirror_a mirror_a da vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22   $ 0.74 uA/um, Vdsat 0.19 V (op at tt): low overdrive keeps da up at ss_cold, so MA stays saturated far above IB and the loop has no high-current fold; 320 um2 for 0.33 mV sigma
xmirror_b mirror_b da vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=2 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xcascode_a da pcascode mirror_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9   $ LVT keeps pcascode off the rail at ss_cold; Vdsat 0.15 V at 1.5 uA/um (tables)
xcascode_b db pcascode mirror_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* COMPENSATION
xmiller db zero sky130_fd_pr__cap_mim_m3_1 w=45 l=45   $ 4 pF, crossover near 1 MHz
xnulling zero vg vss sky130_fd_pr__res_high_po w=1 l=8.3   $ 3 kohm, zero near the second pole

* TAIL LINE DRIVER
* nbias is the gate of one tail finger at 1.5 IB, as each tail finger runs, so the tails copy IB 21
* times at every corner; the bias devices' 0.63 um fingers did not (the design review, RV-3). The
* finger's drain drives a class-AB pair on nbias against the tails' gate charge, either way.
xdriver_source driver_source da vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=2 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06   $ 1.5 IB: three quarters of mirror_a, at its density
xdriver_cascode driver_drain pcascode driver_source vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ cascode_a's density, so the copy's drain sits at mirror_a's: a third of the width moved the copy by 3.3% at ss_cold
xdriver_input driver_middle nbias vss vss sky130_fd_pr__nfet_01v8 w=24.25 l=1.89 nf=1 ad=7.033 as=7.033 pd=49.08 ps=49.08   $ one tail finger
xdriver_input_cascode driver_drain ncas driver_middle vss sky130_fd_pr__nfet_01v8 w=12.9 l=0.15 nf=1 ad=3.741 as=3.741 pd=26.38 ps=26.38   $ the tail cascodes' density, so the finger's Vds is the tails' within 30 mV (0.24% a 10 mV)
xdriver_break driver_drain driver_gate vss sky130_fd_pr__res_high_po w=2.85 l=0.5   $ 200 ohm, the loop bench breaks the driver loop here
* A native pull-up, since its gate then sits near nbias and leaves the copy's cascodes their headroom;
* an nfet_01v8_lvt follower wanted its gate near 1.55 V at ss_cold
xdriver_pullup vdd driver_gate nbias vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gate 0.2 V under to 0.02 V over nbias at 7 to 18 uA
* The pull-down mirrors the replica diode from the same source, which sets the pair's standing current;
* its gate follows the finger's drain through the coupling capacitor
xdriver_sink vss sink_gate nbias nbias sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=12 ad=4.35 as=5.075 pd=33.48 ps=39.06   $ 9.4 uA at tt, weak inversion; 0.11 to 0.6 mA with its gate at 0.1 V
xdriver_replica replica replica nbias nbias sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16   $ a quarter of the sink, which carries 7.8 times its current at tt: its drain sits 0.53 V lower
xdriver_replica_sink replica reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=5.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1.2 uA off the tail reference
xdriver_sink_bias replica sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=300   $ 300 kohm, 160 ns with the coupling capacitor
xdriver_couple driver_gate sink_gate sky130_fd_pr__cap_mim_m3_1 w=16 l=16   $ 0.52 pF, about twelve times the sink's gate
* The line's 10 pF is the dominant pole. Above 1 MHz the resistor holds the finger's drain near
* 13 kohm, so the loop crosses at 24 to 72 MHz, below the drain's own pole; the capacitor keeps the DC
* gain. Its slow pole-zero pair leaves about 1 mV after a kick at 10 pF, and 3 pF took settling past 20 ns.
xdriver_damp_resistor driver_drain damp vss sky130_fd_pr__res_high_po w=1 l=41   $ 13.4 kohm: 14.7 kohm left 63 deg at the ff_cold_res_high crossing
xdriver_damp damp vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 9.8 pF

* TAIL REFERENCE
* pbias comes from vdd through a resistor, not from the loop: a tail current that grew with vg
* would let the OTA hold vg high, past the fold where MA leaves saturation
xreference_resistor vdd reference vss sky130_fd_pr__res_high_po w=0.35 l=200   $ 200 kohm, 5 uA
xreference_diode reference reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 5 uA/um, Vdsat 0.18 V (tables)
xpbias_sink pbias reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 0.62 uA/um, Vdsat 0.13 V (tables): low overdrive, so the tails it feeds keep their Vds at vdd 1.98 V with the resistor low

* CASCODE BIASES
xpcascode_sink pcascode reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ from the reference, so the cascodes conduct before the loop has current
xpcascode_diode pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ gm/ID 3.8 at 5 uA/um (tables): leaves mirror and cascode each 0.15 V over Vdsat at every corner
xncas_source ncas da vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ IB/10 off the mirror, at its density
xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2.4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ weak, 12 uA/um and Vdsat 0.37 V (tables): leaves the tails 0.1 V over Vdsat

* VR DIVIDER
* the bottom is four strips in parallel, each four times as long: one strip of 31 um2 mismatched by
* 0.37% sigma, which moved full scale by 2.6 mV sigma
xdivider_top vref tap vss sky130_fd_pr__res_high_po w=0.69 l={(1-beta)*divider_length}   $ 455 kohm in all, 2.6 uA from vref
xdivider_bottom1 tap vss vss sky130_fd_pr__res_high_po w=0.69 l={4*beta*divider_length}   $ 22 kohm seen at the tap: the PTAT current's 0.93 uA gives a quarter of vr
xdivider_bottom2 tap vss vss sky130_fd_pr__res_high_po w=0.69 l={4*beta*divider_length}
xdivider_bottom3 tap vss vss sky130_fd_pr__res_high_po w=0.69 l={4*beta*divider_length}
xdivider_bottom4 tap vss vss sky130_fd_pr__res_high_po w=0.69 l={4*beta*divider_length}
xtap_filter tap vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF

* VR FOLLOWER
* MB's current flows into vr. A flipped voltage follower sinks it with a few ohms up to about
* 100 MHz, so MB keeps its full gm inside the bias loop's band; a slower shunt let MA win there
xfollower follower_drain follower_gate vr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74   $ weak inversion, gm/ID 23 at 0.25 uA/um (tables), so its gate sits low enough for the regulator
xfollower_load follower_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ 10 uA at 0.62 uA/um (tables), also the shunt's least current
xfollower_compensation follower_drain vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 0.3 pF, follower loop crossover near 80 MHz
xshunt_gate follower_drain shunt_gate vss sky130_fd_pr__res_high_po w=2.85 l=0.5   $ 200 ohm, the loop bench breaks the follower loop here
xshunt vr shunt_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=224 l=0.25 nf=32 ad=32.48 as=34.51 pd=233.28 ps=247.86   $ LVT in weak inversion, gm/ID 22 at 0.58 uA/um (op at tt): Vdsat 44 to 65 mV under vr, which sits at 79 to 92 mV, and over 1 mA when driven

* VR REGULATOR
* sets the follower's gate so that vr equals the tap
xsense vr sense vss sky130_fd_pr__res_high_po w=2.85 l=0.5   $ 200 ohm, the loop bench breaks the regulator loop here
xregulator_tail regulator_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16   $ 10 uA at 0.62 uA/um (tables)
* its offset goes straight into vr, and full scale moves about 7 mV for each millivolt of vr,
* so the pair is a regular-threshold PMOS (Avt 5.86 against 10.9 mV um for LVT) of large area
xregulator_p regulator_mirror tap regulator_tail vdd sky130_fd_pr__pfet_01v8 w=150 l=4 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48   $ 600 um2, 0.24 mV sigma; gm/ID 17 at 0.03 uA/um (op at tt), and 0.5 V of Vds left at ss_cold
xregulator_n follower_gate sense regulator_tail vdd sky130_fd_pr__pfet_01v8 w=150 l=4 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48
xregulator_load_p regulator_mirror regulator_mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ gm/ID 10 at 0.5 uA/um (op at tt), under the pair's, so each load adds 0.19 mV sigma
xregulator_load_n follower_gate regulator_mirror vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* the large pair's common source puts a second pole near 4 MHz, so the crossover sits near 1.1 MHz;
* it is fastest at ff_cold (1.9 MHz), where 7 pF left 63 deg
xregulator_compensation follower_gate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70   $ 9.5 pF, dominant pole of the regulator loop

* START-UP
* pulls vg up while vg is below a threshold; off once MA conducts
xstart_sense startup vg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 1 uA/um at lock, which pulls the start-up node down
xstart_load startup vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ about 1 uA
xstart_pull vdd startup vg vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ several times the OTA's 5 uA sink

* CONVERGENCE
* Newton from zero often misses the lock through the nested vr loops, and the transient fallback
* settles a few percent off. These starting guesses are the tt operating point; they are released after the first iteration.
* follower_drain and shunt_gate keep 0.65 V, 0.11 V above their tt values: started at 0.54 V, Newton stopped
* with IB 0.09% off the transient's settled value
.nodeset v(vg)=0.78 v(nbias)=0.79 v(driver_drain)=0.69 v(driver_gate)=0.69 v(damp)=0.69 v(replica)=0.53 v(sink_gate)=0.53 v(driver_middle)=0.30 v(driver_source)=1.38 v(zero)=0.78 v(da)=0.57 v(db)=0.57 v(mirror_a)=1.38 v(mirror_b)=1.38 v(ncas)=1.09 v(pbias)=0.67
.nodeset v(pcascode)=0.74 v(reference)=0.8 v(vr)=0.086 v(sense)=0.086 v(tap)=0.085 v(follower_gate)=0.57 v(follower_drain)=0.65
.nodeset v(shunt_gate)=0.65 v(regulator_mirror)=0.72 v(regulator_tail)=1.26 v(startup)=0.03

* WIRING
cwire_vg vg vss 10f   $ estimate
cwire_nbias nbias vss 50f   $ estimate, gate line across the core
cwire_driver_drain driver_drain vss 5f   $ estimate
cwire_vr vr vss 5f   $ estimate
cwire_db db vss 5f   $ estimate
.ends
