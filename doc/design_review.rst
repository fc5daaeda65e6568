Design review
=============

The plan was broken by reviewers who saw only the requirements and the plan. Each fault below came with a failing case. The first table holds the faults of the first round (DR), the second those of a second reading of the plan (SR), the third those of a review of the first circuit and the amended plan (CR), the fourth those of a review of the drawn core, the model and the datasheet (LR), the fifth those of a reading of the plan amended after it (AR), the sixth those of a review of the margins landing (RV), the seventh those of a reading of the plan amended after that (OR), and the eighth one of the loop bench (LB). A case is closed only by the test or run named in its row; a case whose part is not built yet stays open, and its part stands in signoff/pending. Runs are named as in the README.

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
     - lsq_ota has a pfet_01v8_lvt input pair on the mirror drains, and lsq_bias a wide-swing PMOS mirror.
     - loop bench at every corner; rows ota_headroom and ota_tail_headroom (least 205 mV at ss_cold and 353 mV at ss_hot).
   * - DR-2
     - Two high-impedance nodes in the bias loop (db, and vg with about 1 pF of gates). A gate-line capacitor alone needs about 140 pF for 60 deg and settles too slowly.
     - blocks bias_loop_pm, bias_settle
     - Miller capacitor (4 pF) with a 3 kohm nulling resistor from db to vg in lsq_bias, and 540 ohm to the gate line.
     - bias_loop_pm and bias_settle rows at every corner (least 86.8 deg at ff_hot, worst 0.37% at ss_cold).
   * - DR-3
     - MB's current flows into the vr tap. With I·Rth at 24 to 38% of vr the loop has positive feedback and runs to a rail once k·Rth rises 6 to 37%.
     - blocks fs_range, supply_current
     - vr is held by a flipped voltage follower whose gate a slow regulator sets, inside lsq_bias, so MA and MB stay full unit devices (see SR-2).
     - rows vr_feedback (I·R over vr, worst 0.0046%) and vr_loop_pm (least 67.3 deg at ff_hot) at every corner; ``make sweeps`` runs the bias op from -40 to 85 C at ss and ff with res high and low, recorded in doc/sweeps.md.
   * - DR-4
     - In moderate inversion the 1x/4x condition does not hold the overdrive fixed over temperature. Full scale moves in the ratio 1.23 : 1 : 0.89 at -40, 27 and 85 C by hand.
     - likely blocks fs_range
     - The case holds: full scale at tt is 274, 247 and 208 mV at -40, 27 and 85 C. The typical is centred at 247 mV, and the hot corners sit near 206 mV. A vr slope that tracks the resistor corners is still to come (see SR-2).
     - fs_range and fs_spread rows at every corner; ``make sweeps`` runs fs over temperature at tt, recorded in doc/sweeps.md.
   * - DR-5
     - With a full-scale tone at ss_cold the shifter's gate falls to 1.115 V and leaves the tail 0.29 V against 0.40 V.
     - blocks fs_range and twotone_spur at ss_cold
     - vcm at 0.90·vdd from the lsq_input divider (0.88 left 22 mV at full scale), and a cascode at L = 0.15 um in the tails.
     - tail_headroom row: the fs bench's least Vds - Vdsat of tails and cascodes at full scale, at every corner (least 108 mV at ss_hot, extracted core).
   * - DR-6
     - At ss_cold with RL high the summing node sits near 1.15 V at full scale, too low for an nfet_01v8 follower over a cascoded sink.
     - loses margin, compresses fs at ss_cold
     - Follower over a plain L = 1.26 um sink; the follower went from nfet_01v8_lvt to nfet_01v8 for offset (CR-5) once the sink kept its headroom.
     - sink_headroom row from the fs bench at full scale, at every corner (least 176 mV at ss_cold); the swing bench prints it too.
   * - DR-7
     - The offset budget left out the kit's geometry factor, the tails, RL and the followers. The first sizing reaches 13 to 15% at 3 sigma.
     - blocks offset_3sigma
     - Root-sum-square budget of every contributor; unit WL 5.4 um^2; RL 2.85 um wide; shifters as single instances.
     - offset_3sigma row, 30 samples at every corner (see CR-1 and CR-5).
   * - DR-8
     - Two poles at 1 GHz give about 500 MHz of envelope at ss_hot once res high, MIM high, the follower and wiring are counted.
     - loses margin on envelope_bw
     - Summing-node and output poles each at 1.3 GHz or more at tt.
     - envelope_bw row at every corner on the extracted core (least 713 MHz at ss_hot).
   * - DR-9
     - Settling measured against the 40 us value reads 0% for a bias that never starts or locks at a rail.
     - voids the start-up proof
     - The startup bench compares with an .op at full vdd in the same deck and prints a failing settle_pct when the 40 us value is off by more than 2%.
     - bias_settle row at every corner; the planted fault that disables the PTAT cell's start-up (see CR-7).
   * - DR-10
     - A quartic fitted to the 10% point puts the 80% two-tone spur near 35.3 dB whatever the sizing, so the 36 dB stretch is out of reach for that model.
     - loses margin on twotone_spur
     - None for the circuit. The stretch row stays printed.
     - twotone_spur row at every corner (least 35.36 dB at tt, extracted core). The model's spur at 80% of its own full scale against the transistors' at 80% of theirs: 35.65/35.36 dB at tt, 35.67/35.36 dB at ss_cold, 35.72/35.56 dB at ss_hot and 35.63/35.42 dB at ff_hot (model: `make model-sweeps`; transistors: the datasheet's corners run, extracted core). The model reads 0.2 to 0.3 dB higher, from its two-pole output at 100 and 200 MHz; neither reaches 36 dB. The model_spur_floor row holds the model at 30 dB.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - SR-1
     - The unit device's fT is near 3 GHz, not 10 GHz, so the band lies above it and a quasi-static model may hide channel delay that costs flatness.
     - may hide a flatness miss
     - The case holds: the sizing tables give 2.7 GHz for 8.6/0.63 at 50 uA. We keep the device, because its area sets the offset and a faster device at the same area and overdrive needs proportionally more current than the supply row allows. A scratch run of the core with M1 to M4 split into three or four series segments gave 3% less conversion at 3.5 GHz and -0.34 dB from 3.5 to 4.8 GHz, against -0.47 dB quasi-static. BSIM4's trnqsmod and acnqsmod change only the charging currents.
     - ``make nqs``, recorded in doc/nqs.md: with three series segments flatness is 0.47 dB at tt and ss_hot against 0.51 and 0.53 dB quasi-static, and full scale stays in range (274 and 277 mV, moved by the short segments' DC law).
   * - SR-2
     - Narrow bias devices at a few uA mismatch by 7 and 3.5 mV, which moves full scale by 16% at 3 sigma, and only the offset bench draws mismatch.
     - blocks fs_range for a share of parts
     - MA is a full unit device and MB four units in one instance; vr comes from a low-impedance stage. The mismatch run still shows 5% sigma, mostly from MA and MB, and with the hot corners at 206 mV nominal a sixth of their samples fall under 200 mV.
     - fs_mismatch row, 30 samples at every corner (met after CR-2 and CR-3: 218.5 to 276.7 mV, extracted core).
   * - SR-3
     - The range row accepts every corner between 200 and 300 mV, so the typical can drift and a corner can sit 29% above it.
     - lets a corner pass at more than 20% from typical
     - Two rows: fs_typical holds tt within 243.75 to 256.25 mV, and fs_spread every corner within 205 to 292.5 mV, which together keep every corner within 0.8 to 1.2 times the value at tt.
     - fs_typical (251.9 mV) and fs_spread (least 232.3 mV at ss_cold) rows, extracted core.
   * - SR-4
     - The offset row runs at tt only, but the follower's share and the replica's tracking error grow at ff_hot.
     - may pass at tt and fail at a corner
     - 30 fixed-seed samples at every corner, mean and 3 sigma held to the same 10%.
     - The locked offset_3sigma row now runs at every corner, and the project's own offset_corners row is gone (see CR-1).

Review of the first circuit
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - CR-1
     - The offset bench divided by the output for a fixed 250 mV tone, which at the hot corners reads 1.4 times the full-scale output, so offset was understated by as much.
     - blocks offset_3sigma at the hot corners
     - The offset bench divides the output at zero input by 0.9·K·FS² of the same sample at the same corner, from one staircase run through the full-scale include.
     - offset_3sigma row, 30 samples at every corner: met, worst -9.22% at ss_hot (extracted core), and marginal in expectation (see doc/design_notes.md).
   * - CR-2
     - Full scale fell from 274 to 208 mV between -40 and 85 C at tt, since vr sat about 38 mV above the n·Ut·ln 4 floor, and mismatch spread it by 5.3% sigma.
     - blocks fs_mismatch
     - vr gets a PTAT share of about a third from lsq_ptat (a 1:8 nfet_01v8 pair over res_high_po, injected into the divider tap), and MA and MB become two and eight units.
     - fs_range, fs_corners and fs_mismatch rows at every corner (232.6 to 256.8 mV nominal, samples 221.3 to 266.0 mV, extracted core); ``make sweeps`` records full scale from -40 to 85 C at tt in doc/sweeps.md.
   * - CR-3
     - A linear PTAT leaves both temperature ends under the value at 27 C, and with process and 5.3% sigma of mismatch the samples leave the range.
     - loses margin on the range
     - Corners and temperature are budgeted at 8% of the 250 mV design centre; no curvature term was needed. The regulator pair, the largest contributor, became a 600 um² pfet_01v8 pair.
     - fs_corners row (230 to 270 mV, worst 232.6 mV at ss_cold, extracted core); full-scale contributor table in doc/fullscale_contributors.md (root sum 6.2 mV at tt against 5.6 mV measured).
   * - CR-4
     - A PTAT made by an unequal regulator pair puts 2.1 mV sigma straight into vr.
     - voids that form
     - The PTAT current comes from an nfet_01v8 pair of 80 and 640 um² in lsq_ptat.
     - full-scale contributor table (PTAT pair 0.7 to 0.8 mV of full-scale sigma).
   * - CR-5
     - The followers' 2 mV sigma is fixed in millivolts while the hot full-scale output is 55 to 80 mV.
     - loses margin on offset
     - The replica's standing current tracks 2IB through a res_high_po drop on its units' drains, the replica's pairs run at four times the unit's length, the followers are 30 um² nfet_01v8, and RL is 5.7 um wide. No current went to swing.
     - offset contributor table in doc/offset_contributors.md (root sum 2.5% at tt, 2.9% at ss_hot); core bench row standing_current (at most 0.17%, extracted); offset_3sigma row.
   * - CR-6
     - K read from two small levels can pass a 9.5% offset as 8%.
     - voids the offset proof
     - K comes from a least-squares fit of K·A² + c4·A⁴ + c6·A⁶ over the levels under 0.8·FS, and the staircase runs at reltol 1e-5.
     - pytest on synthetic laws with known full scale and offset ratio, to 1% (tests/test_benches.py).
   * - CR-7
     - With a PTAT cell, a dead PTAT leaves the main loop alive at a lower vr, equal in .op and transient.
     - voids the start-up proof
     - The startup bench compares the bias current, vr and the PTAT branch current with the .op, and fails when the .op's PTAT current is under half its design value.
     - bias_settle row at every corner (worst 0.37% at ss_cold); planted fault tests/faults/startup_load_gate.patch, which leaves the PTAT start-up dead and must fail bias_settle.
   * - CR-8
     - Neither the full-scale output (55 to 180 mV) nor K is bounded over the corners.
     - loses margin on offset and SNR
     - The offset bench prints K, full scale and the full-scale output per corner for the datasheet.
     - offset bench: K 1.30 to 2.76 V/V², full-scale output 76.5 to 134.2 mV (extracted core, nominal).
   * - CR-9
     - The second-harmonic rejection has no figure, and flatness calibrated at the pins hides the loading of a 50 ohm source.
     - unmeasured function
     - The flat bench prints source-referred flatness, second-harmonic rejection with its worst tone, and the input capacitance at 3.1 and 4.8 GHz.
     - flatness_source row (at most 3 dB, worst 1.95 dB at ss_hot) and harmonic_rejection row (at least 20 dB, worst 27.8 dB at ff_hot, 3.1 GHz), extracted core.
   * - CR-10
     - The crossings named the swing bench for the output block, which cannot show the envelope's slowest case.
     - misses a crossing
     - The envelope bench runs at the crossings.
     - ``make crossings``, recorded in doc/crossings.md.
   * - CR-11
     - A swapped-finger layout fault passes LVS and moves no figure, since mismatch is drawn per instance.
     - a fault that cannot be caught
     - The planted layout fault drops a gate contact in the layout script.
     - [[fault]] in signoff/lsq_core.toml, tests/faults/dropped_contact.patch, which LVS must catch.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - LR-1
     - The core is mirror-symmetric but not in common centroid: the shifters' and replica pairs' finger centroids sit apart, the cascodes are not interleaved, and the squarer row has diffusion breaks without dummies. A bow in threshold across the row gives about +1.1% of offset in the squarer row and -0.6% in the tail row.
     - misses the layout the specification asks for; loses offset margin
     - The core is redrawn from four literal rows (tails, replica, cascodes, squarer), one letter a finger with dummies written in. Each set is mirrored about its row's centre, the cascodes' odd counts turned about it with partners swapped; each unit sits with its own shifter and the main tails with the replica tails, with sensitivity-weighted second moments of -0.065, -0.024, +0.013 and -0.022% for a 1 mV bow at the row's ends; diffusion is continuous along each row and every run ends in a dummy.
     - tests/test_placement.py in CI: the gates read back from the drawn GDS, shared centroids, weighted moments, dummies and orientation, with hand-made rows as known answers.
   * - LR-2
     - With wire resistance extracted the core's standing current reads 0.96 to 1.39% of 2IB against the 1% row, because the source buses are sized for current alone and fed from one end.
     - voids the standing-current row once wires have resistance
     - Each source bus is fed at two mirror points, source1 and source2 carry a metal3 strap and the tails' vss a wide metal2 bus under metal3, all under 0.1 mV from the far finger at IB = 75 uA by hand (doc/design_notes.md, Layout of lsq_core). With RC the standing current reads 0.08 to 0.22% (0.62 to 0.93% before).
     - ``make core-rc``, outside CI, into doc/core_rc.md.
   * - LR-3
     - Nothing checks the placement, and a swapped finger passes LVS.
     - voids the matching claim
     - The placement test of LR-1, and a planted patch that swaps two cascode fingers in a copy of the script, which the test must fail (cascode1 and cascode2 centroids move to ±1.46 um, 8.8% of the row's half-length against 1%).
     - tests/test_placement.py with tests/faults/swapped_finger.patch, in CI.
   * - LR-4
     - Offset sigma was 2.93% at ss_hot on 100 samples of a seed that CI does not use, so about one draw in six would miss the offset row there.
     - loses margin on offset_3sigma
     - n stays 20 (AR-1). Main and replica tails now share one long finger (24.25/1.89, 14 and 2 fingers at 1.5 IB), so the replica copies the main tails at every corner while each tail finger has 8.5 times the unit's area; the follower sinks went to 151 um². Six attempts are recorded in doc/design_notes.md.
     - ``make offset-yield``, 200 samples at ss_hot and ff_hot on seed 7, recorded in doc/offset_yield.md: sigma 2.44% (95% interval 2.22 to 2.71%) at ss_hot and 2.33% (2.12 to 2.58%) at ff_hot; offset_3sigma row, 30 samples at five corners in CI, whose locked draw misses at ss_hot, ss_cold and ff_hot (+11.13% worst, a wide draw of M1 and M2) and stands in signoff/pending; core bench row standing_current.
   * - LR-5
     - The fast-cold corner was never run, although it draws the most current (4.41 mA) and holds the least vr-loop margin (62.8 deg).
     - misstates the datasheet; hides the least vr-loop margin
     - ff_cold (ff, 1.98 V, -40 C, res and cap low) is a fifth corner of every row, of the offset and full-scale samples and of the drawn core's configuration. The regulator's compensation went from 7 to 9.5 pF.
     - Every row at five corners in CI; vr_loop_margin row with vg held by the loop bench (65 deg at every corner, least 68.2 deg at ff_cold); supply current at every corner in the datasheet (most 4.30 mA at ff_cold).
   * - LR-6
     - The startup bench held vref up before the supply, which hides the order of a reference on the same supply.
     - hides a start-up order
     - vref follows vdd up to a 1.2 V clamp behind 100 ohm in the startup bench, and a second transient in the same deck brings vref up 5 us after the supply.
     - bias_settle row (worst 0.35% at ss_cold) and bias_settle_late row (error 2 us after vref settles, worst 0.013% at ss_cold), both failing on a dead operating point, at every corner.
   * - LR-7
     - The vr shunt was in triode: Vds 78.6 mV against Vdsat 98 mV at ss_cold, and worse at the hot corners once measured. No row covered it, MA, MB or the mirror.
     - loses margin on the vr loop
     - The shunt is 224/0.25 in weak inversion, where the kit's Vdsat stops near 2Ut.
     - Loop bench rows shunt_headroom, ma_headroom, mb_headroom, mirror_headroom and mirror_cascode_headroom at every corner (least shunt margin 26.0 mV at ss_hot).
   * - LR-8
     - The output common mode, the output resistance and the supply rejection were not stated, and the benches load the outputs with a bare 100 fF.
     - unmeasured interface
     - A bench of its own (benches/interface.sp in sweeps/interface.toml) gives them at every corner.
     - ``make datasheet``: output common mode, output resistance, the largest load for 500 MHz, supply rejection at 1 and 100 MHz at zero input and half of full scale, and vref's current, per corner in doc/datasheet.md.
   * - LR-9
     - swing_tt read 100.9 mV against 100 mV.
     - loses margin on swing_tt
     - RL went from 1.85 to 2.0 kohm, and the replica's drop with it.
     - swing_margin row (105 mV at tt, 107.8 mV) and envelope_margin row (600 MHz at every corner, least 666 MHz at ss_hot).
   * - LR-10
     - The model's full scale read up to 8.7% under the fs bench's, so its 80% two-tone point was not the transistors'.
     - loses the model's second figure
     - See AR-5.
     - model_fullscale row (at most 5% at every corner, worst 1.62% at ss_cold).

Reading of the amended plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - AR-1
     - A smaller shifter ratio for offset loses 6 to 9% of K and the swing row, and cuts M1 and M2's share of offset by only 7%.
     - breaks swing_tt; misses the offset target
     - n stays 20; the offset levers were the tails, the sinks and the followers (LR-4).
     - swing_tt and swing_margin rows at tt; ``make offset-yield``.
   * - AR-2
     - A placement test on equal second moments of main and replica units pairs the wrong devices; the bow cancels only unit against its own shifter and main tails against replica tails.
     - voids the placement test
     - Per row the placement test holds Σ s·⟨x⟩ and Σ s·⟨x²⟩, with s from the offset contributor table at ss_hot, to at most 0.1% of offset for 1 mV at the row's ends, and Σ s to at most 0.1 per row; M1 and M2 sit at the shifters' rms distance and M5 and M6 at M7 and M8's.
     - tests/test_placement.py and its swapped-finger patch, in CI.
   * - AR-3
     - CI extracts capacitance only, so a bus that breaks the IR-drop rule passes CI, and the drawn core's configuration lacked ff_cold.
     - a regression can land
     - signoff/lsq_core.toml runs the five corners. ``make core-rc`` records the RC figures beside the C figures, failures listed.
     - standing_current row at five corners in CI; ``make core-rc`` into doc/core_rc.md.
   * - AR-4
     - The planned leaf rows of the output pair and lsq_input could not fail on the leaf alone.
     - rows that cannot fail
     - Open: the output leaf holds its pole against 1.3 GHz with its extracted summing node, and lsq_input its loss into the core's extracted gate load.
     - Each leaf's configuration, with its drawing (open, in signoff/pending).
   * - AR-5
     - The model's static law came from a DC gate split while the unit's fT (2.8 GHz) lies below the 3.5 GHz tone, so the 0.4 to 8.7% gap could not close.
     - LR-10's fix could not close it
     - The model bench fits b and c to the fs bench's own 3.5 GHz staircase read at the core's gates, and takes the transistors' full scale from the same run.
     - model_fullscale row (worst 1.62% at ss_cold), model_gain row (worst 0.36% at ss_hot), and model_range row, which the planted narrow-shifter fault must fail.

Review of the margins landing
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - RV-1
     - model_gain and model_fullscale read the model's own fit, since b and c come from the 3.5 GHz staircase of the same circuit and corner; the model's conversion over 3.1 to 4.8 GHz is compared with nothing.
     - the model's agreement is untested
     - The model bench runs whole-circuit tones at 3.1 and 4.8 GHz, pin- and source-referred at the 3.5 GHz tone's level, and the twotone bench's run; no fit reads them. The model_flat row holds the shape of the model's conversion against the transistors'; the datasheet names model_gain and model_fullscale fit quality. The planted model-chain fault holds T(f) at its 3.5 GHz value in a copy of model/.
     - model_flat row at five corners (worst 0.21 dB at ss_hot, pin-referred at 4.8 GHz; ``make datasheet``); the model-chain fault in CI (tests/faults/model_held_drive.patch, 0.38 to 0.53 dB); the 100 MHz beat within 0.05 dB of the transistors' (``make datasheet``).
   * - RV-2
     - The narrow-shifter patch said that model_gain must fail, while it aims at model_range.
     - a fault's claim is false
     - The patch's first lines say that model_range must fail, and why the fit-quality rows hardly move. The model-chain fault of RV-1 tests the model's agreement.
     - The narrow-shifter fault and the model-chain fault in CI.
   * - RV-3
     - The 1.89 um tails copied IB from the 0.63 um bias devices 21.1 times at ss and 19.4 at ff, and full scale fell to 227.0 mV at the ff_cold_res_high crossing.
     - a project row misses at a crossing
     - nbias is the gate of one tail finger at 1.5 IB in a line driver in lsq_bias, so the tails copy IB 21 times at every corner.
     - tail_copy row of ``make sweeps`` (worst +1.08% of 21, ff with res high at 85 C); ``make crossings`` (243.4 mV at ff_cold_res_high).
   * - RV-4
     - offset_3sigma missed on its locked draw at three corners with sigma 2.44% on 200 samples, since a 30-sample sigma passes almost every draw only near 2.2%.
     - a specification row unmet at sign-off
     - n = 10 with the unit 21/11 times the bias unit's W/L at the same tail current, and 0.75 um long; RL above its old area, the followers at 1.5 times theirs.
     - offset_3sigma row at five corners (met, worst -8.14% at ss_hot); ``make offset-yield`` (sigma 2.35% at ss_hot, interval 2.14 to 2.61%, over the 2.2% aim, which stays in signoff/pending); ``make contributors``.

Reading of the amended plan
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - OR-1
     - A replica grown with the unit carries about 0.31 mA more at n = 10 and breaks the supply row at tt.
     - blocks supply_current at tt
     - The replica keeps its n = 2 pairs at IB a unit and 3 IB a half; its load is 21/11 times RL for the same drop. The tails keep one finger, 14 main and 2 replica a side.
     - supply_current and supply_margin rows at tt (3.214 mA, the driver's 0.1 mA included); standing_current row of the drawn core at five corners (-0.15 to -0.02% of 2I_u).
   * - OR-2
     - A narrow reference finger for the tails sits in another width bin, and at 8 uA it takes about 0.7 us to settle a gate-charge kick.
     - misses its own copy; blocks the sleep mode's wake
     - The line driver's input is a full 24.25/1.89 tail finger, cascoded at the tails' density, driving a class-AB pair on nbias; a 0.7 pC kick settles within 0.5% in 3.5 to 8.7 ns, not the 1 ns aimed at, which needs four times the pair's current.
     - driver_loop_pm, driver_kick and driver_kick_out rows at five corners (least 74.4 deg, 10.6 ns at worst); tail_copy row of ``make sweeps``.
   * - OR-3
     - model_flat at 10% of conversion could not fail, since the band's whole shape is 0.5 to 0.6 dB.
     - the model-chain fault cannot be caught
     - model_flat holds the shape: the model's deviation from its own 3.5 GHz conversion less the transistors', at 3.1 and 4.8 GHz, pin- and source-referred, within 0.25 dB. The honest model reads 0.06 to 0.21 dB, T(f) held 0.38 to 0.53 dB and the source-to-pin response held 2.1 to 2.5 dB (scratch computation on the same runs).
     - model_flat row at five corners (``make datasheet``); the model-chain fault in CI.
   * - OR-4
     - n chosen on offset at ss_hot alone could land its cost on full scale at ss_cold and on 2f rejection at ff_cold.
     - may miss fs_corners and harmonic_rejection
     - n and the followers were chosen on a corner table of five candidates (the design notes, Shifter ratio and the replica's current); wider followers raise 2f rejection rather than lower it. Full scale is centred with beta and a quarter of vr from the PTAT current.
     - fs_corners, harmonic_rejection, tail_headroom and sink_headroom rows at five corners (233.4 mV at ss_hot, 25.5 dB at ff_cold, 82 and 125 mV at ss_cold); ``make crossings``.
   * - OR-5
     - Matching the replica's source-node capacitance per current to the main path's by area would cost offset, and clamps would put devices in the drawn core.
     - reopens a drawn core
     - Recorded for the sleep mode's route, which needs no device in lsq_core: the core bench prints each source node's capacitance, and the replica's per current is 4.6 to 4.9 times the main path's (about 0.57 pF on 3 IB against 0.84 pF on 21 IB).
     - core bench figures main_source_ff, replica_source_ff and replica_over_main; the wake bench with the sleep mode (open, in signoff/pending).

Review of the loop bench
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - LB-1
     - The loop bench holds vg by 1 F, which grounds MB's gate and halves the follower loop's gain; with vg free that loop reads 30.5 to 37.7 deg.
     - misses vr_loop_pm and vr_loop_margin
     - none yet
     - open, in signoff/pending
