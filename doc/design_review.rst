Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan. Each fault below came with a failing case. The first table holds the faults of the first round (DR), the second those of a second reading of the plan (SR). A case is closed only by the test or run named in its row. Runs are named as in the README.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - NMOS inputs of the bias OTA sit at vdd minus a PMOS Vsg, about 0.45 to 0.69 V at ss_cold and 1.62 V, below the 0.91 V they need. The pair is cut off.
     - blocks bias_loop_pm, bias_settle
     - lsq_ota has a pfet_01v8_lvt input pair on the mirror drains.
     - loop bench at every corner prints ota_pair_margin_mv and ota_tail_margin_mv.
   * - DR-2
     - Two high-impedance nodes in the bias loop (db, and vg with about 1 pF of gates). A gate-line capacitor alone needs about 140 pF for 60 deg and settles too slowly.
     - blocks bias_loop_pm, bias_settle
     - Miller capacitor with a nulling resistor from db to vg in lsq_bias, and a series resistor to the gate line.
     - bias_loop_pm and bias_settle rows at every corner.
   * - DR-3
     - MB's current flows into the vr tap. With I·Rth at 24 to 38% of vr the loop has positive feedback and runs to a rail once k·Rth rises 6 to 37%.
     - blocks fs_range, supply_current
     - vr is held by a shunt regulator inside lsq_bias, so MA and MB stay full unit devices (see SR-2). Its own loop is shown stable.
     - loop bench prints irth_pct and pm_vr_deg; ``make sweeps`` runs the bias op from -40 to 85 C at ss and ff with res high and low, recorded in doc/sweeps.md.
   * - DR-4
     - In moderate inversion the 1x/4x condition does not hold the overdrive fixed over temperature. Full scale moves in the ratio 1.23 : 1 : 0.89 at -40, 27 and 85 C by hand.
     - likely blocks fs_range
     - None yet. We centre the typical for the measured spread once the sweep is in.
     - fs row at every corner; ``make sweeps`` runs fs over temperature at tt, recorded in doc/sweeps.md.
   * - DR-5
     - With a full-scale tone at ss_cold the shifter's gate falls to 1.115 V and leaves the tail 0.29 V against 0.40 V.
     - blocks fs_range and twotone_spur at ss_cold
     - vcm at 0.88·vdd from the lsq_input divider, and a short, wide cascode in the tails.
     - fs bench prints tail_margin_mv, the least Vds - Vdsat of the tails' devices over the run, at every corner.
   * - DR-6
     - At ss_cold with RL high the summing node sits near 1.15 V at full scale, too low for an nfet_01v8 follower over a cascoded sink.
     - loses margin, compresses fs at ss_cold
     - nfet_01v8_lvt follower over a plain L = 1.26 um sink.
     - swing and fs benches print sink_margin_mv, the sink's least Vds - Vdsat over the run.
   * - DR-7
     - The offset budget left out the kit's geometry factor, the tails, RL and the followers. The first sizing reaches 13 to 15% at 3 sigma.
     - blocks offset_3sigma
     - Root-sum-square budget of every contributor; unit WL 5.4 um^2; RL 2.85 um wide; shifters as single instances.
     - offset_3sigma row, 30 samples; offset_corners row at every corner (SR-4).
   * - DR-8
     - Two poles at 1 GHz give about 500 MHz of envelope at ss_hot once res high, MIM high, the follower and wiring are counted.
     - loses margin on envelope_bw
     - Summing-node and output poles each at 1.3 GHz or more at tt.
     - envelope_bw row at every corner; on the extracted core later (pending).
   * - DR-9
     - Settling measured against the 40 us value reads 0% for a bias that never starts or locks at a rail.
     - voids the start-up proof
     - The startup bench compares with an .op at full vdd in the same deck and prints a failing settle_pct when the 40 us value is off by more than 2%.
     - bias_settle row at every corner; the planted fault that disables the start-up device is pending with the faults.
   * - DR-10
     - A quartic fitted to the 10% point puts the 80% two-tone spur near 35.3 dB whatever the sizing, so the 36 dB stretch is out of reach for that model.
     - loses margin on twotone_spur
     - None for the circuit. The stretch row stays printed.
     - twotone_spur row at every corner; the model against the transistors at tt is pending with the model.
