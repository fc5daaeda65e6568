# leesquare

leesquare is an energy detector for the non-coherent IR-UWB receiver of a low-band transceiver (3.1 to 4.8 GHz) on SKY130. It squares the LNA's differential output and delivers the envelope as a differential voltage, outp - outn, which rises with input power. It runs from 1.62 to 1.98 V over -40 to 85 C.

The squarer is the MOS square-law cell with threshold-cancelling shifters. Each half pairs a unit device with a 10-times-wider shifter on one tail of 11 I_u, so the unit devices' summed drain current is 2k·Vid² + 2I_u. The unit is 21/11 times the bias unit's W/L at its current density, 0.75 um long against the bias unit's 0.63 um for its offset, so a tail carries 21 IB. A replica squarer at zero input, whose units carry IB into a load 21/11 times RL, cancels 2I_u, and the output is taken between the two. The range follows sqrt(IB/k), the unit overdrive, so a constant-overdrive bias holds IB/k: an OTA forces the gate-source difference between two unit devices and eight at equal current density to vr. vr is a tap of the 1.2 V reference plus a PTAT share of about a quarter, which holds full scale over temperature. The tails' gate line comes from a line driver whose input is one tail finger at 1.5 IB, so the tails copy IB 21 times at every corner.

## Block diagram

```
          lsq_ptat                        (PTAT share of vr, into the divider tap)
             │
             ▼
 vref ──► lsq_bias ◄──► lsq_ota          (constant-overdrive loop)
             │ nbias, ncas
             ▼
 inp ─┐                ┌──────────── lsq_core ────────────┐     sum   ┌ lsq_output ┐
      ├► lsq_input ─gp,gn─► main squarer  M1..M4 + tails  ├────────►│ RL, follower├─► outn
 inn ─┘      │ vcm ───────► replica squarer, zero input    ├────────►│ RL, follower├─► outp
             ▼                                             └   ref    └ RC low-pass ┘
```

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | in | RF input, driven from 50 ohm per side, AC-coupled inside |
| outp, outn | out | envelope output, outp - outn rises with input power; 100 fF load each in the benches |
| vref | in | 1.2 V reference, through 100 ohm in the benches; draws 2.25 to 3.12 uA |
| vdd, vss | supply | 1.62 to 1.98 V |

One file a block, in `cells/`: lsq_input, lsq_core, lsq_output (used twice), lsq_bias, lsq_ota, lsq_ptat, and `leesquare.sp`, which only wires them. lsq_core is drawn by `scripts/layout_core.py` (gdstk, with the drawing primitives of `scripts/layout_primitives.py`) from four literal rows in common centroid, with dummies at every run end and buses sized for IR drop, and every bench of the sign-off simulates it extracted from that layout; tests/test_placement.py reads the placement back from the drawn GDS. The runs that are not on the extracted core say so: the contributor steps, the quasi-static and segmented runs of `make nqs`, and the bias sweep of `make sweeps` use the schematic core.

![lsq_core](doc/lsq_core.png)

## Results

The figures come from runs of 2026-12-21 on one circuit, the common-centroid core: the datasheet runs (`make datasheet DATASHEET_JOBS=3`, whose samples run is the locked offset draw), `make offset-yield OFFSET_YIELD_JOBS=5`, and the core bench with C and with RC (`make core-rc`). lsq_core is extracted from its drawn layout (capacitance only), and the other blocks are schematics with junction areas and estimated wire loads; signoff labels such a mixed netlist "schematic" in its tables. The model's rows come from the model bench on the same netlist. The corners are the specification's: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high), ff_hot (1.98 V, 85 C, res and cap low) and ff_cold (1.98 V, -40 C, res and cap low). doc/datasheet.md gives the same figures with their minimum and maximum over the corners.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| swing_tt: output change, 3.5 GHz tone at 250 mV peak | at least 100 mV | 105.6 mV | 105.6 mV | tt | met |
| envelope_bw: envelope -3 dB bandwidth | at least 500 MHz | 814 MHz | 634 MHz | ss_hot | met |
| fs_range: full-scale input range, peak differential | 200 to 300 mV | 255.8 mV | 233.7 mV | ss_hot | met |
| flatness: conversion against 3.5 GHz, 3.1 to 4.8 GHz | at most 3 dB | 0.40 dB | 0.56 dB | ss_cold | met |
| twotone_spur: 100 MHz tone over 200 MHz spur at 80% of full scale | at least 30 dB | 35.9 dB | 35.4 dB | ff_cold | met |
| offset_3sigma: output DC at zero input over the sample's own full-scale output, 30 samples at every corner | within ±10% | σ 1.72% | -6.95% | ss_hot, mean - 3σ | met |
| snr: 500 MHz bandwidth, from .noise | at least 40 dB | 57.6 dB | 54.4 dB | ss_hot | met |
| bias_settle: bias error 2 us after a 10 us ramp | at most 5% | 0.35% | 0.88% | ss_cold | met |
| supply_current: at 1.8 V, typical | at most 3.6 mA | 3.198 mA | 3.198 mA | tt | met |
| bias_loop_pm: phase margin of the bias loop | at least 60 deg | 89.5 deg | 86.9 deg | ff_hot | met |
| model_gain: model against transistors, conversion gain at 3.5 GHz (fit quality) | at most 10% | 0.69% | 1.27% | ss_hot | met |
| model_spur (stretch): two-tone spur from the model | at least 36 dB | 35.66 dB | 35.61 dB | ff_hot | unmet, printed |

The model's spur misses its 36 dB stretch, as DR-10 of the design review expects of a quartic. The locked offset draw reads σ 1.72, 1.71, 2.19, 1.97 and 1.49% at tt, ss_cold, ss_hot, ff_hot and ff_cold (the redraw changed the extracted devices, so the draw is not the one before). On 200 samples of another seed (doc/offset_yield.md, `make offset-yield`) σ is 2.34% at ss_hot (95% interval 2.13 to 2.59%) and 2.10% at ff_hot, with mean ± 3σ at -7.75/+6.29% and -6.83/+5.77%, over the 2.2% that the margins aim at; that aim stands in signoff/pending.

Rows of our own, from the design reviews:

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| swing_margin: swing at tt | at least 105 mV | 105.6 mV | 105.6 mV | tt | met |
| envelope_margin: envelope at every corner | at least 600 MHz | 814 MHz | 634 MHz | ss_hot | met |
| fs_typical: full scale at tt | 243.75 to 256.25 mV | 255.8 mV | 255.8 mV | tt | met |
| fs_spread: full scale at every corner | 205 to 292.5 mV | 255.8 mV | 233.7 mV | ss_hot | met |
| fs_corners: full scale at every corner, within 8% of 250 mV | 230 to 270 mV | 255.8 mV | 233.7 mV | ss_hot | met |
| fs_mismatch: full scale, 30 samples at every corner | 200 to 300 mV | 235.6 to 272.7 mV | 212.7 mV | ss_hot | met |
| flatness_source: flatness from the source's open-circuit voltage | at most 3 dB | 2.70 dB | 2.93 dB | ss_cold | met |
| harmonic_rejection: DC change over the 2f ripple, 3.1 to 4.8 GHz | at least 20 dB | 29.2 dB | 25.6 dB | ff_cold | met |
| supply_margin: supply current at tt | at most 3.42 mA | 3.198 mA | 3.198 mA | tt | met |
| vr_loop_pm, vr_loop_margin: phase margin of the vr stage, with vg held by the loop bench | at least 60, 65 deg | 74.0 deg | 67.9 deg | ff_cold | met with vg held; failing with vg free |
| driver_loop_pm: phase margin of the tails' line driver | at least 60 deg | 80.4 deg | 74.5 deg | ss_cold | met |
| driver_kick, driver_kick_out: nbias back within 0.5% after 0.7 pC into and out of the line | at most 20 ns | 7.1, 5.8 ns | 10.7, 9.7 ns | ss_hot | met |
| vr_feedback: MB's current times the vr stage's resistance, over vr | at most 5% | 0.0020% | 0.0028% | ss_hot | met |
| ota_headroom, ota_tail_headroom: bias OTA Vds - Vdsat | at least 0 mV | 364, 388 mV | 219, 338 mV | ss_cold, ss_hot | met |
| shunt_headroom: vr shunt Vds - Vdsat | at least 0 mV | 27.8 mV | 22.7 mV | ss_hot | met |
| ma_headroom, mb_headroom: bias pair Vds - Vdsat | at least 0 mV | 429, 409 mV | 150, 131 mV | ss_cold | met |
| mirror_headroom, mirror_cascode_headroom: bias pair's PMOS mirror and cascodes | at least 0 mV | 253, 647 mV | 126, 376 mV | ss_cold, ff_hot | met |
| bias_settle_late: bias error 2 us after a reference that settles 5 us after the supply | at most 5% | 0.0006% | 0.044% | ss_cold | met |
| tail_headroom: squarer tails and cascodes at full scale | at least 0 mV | 81 mV | 74 mV | ss_hot | met |
| sink_headroom: follower sinks at full scale | at least 0 mV | 419 mV | 131 mV | ss_cold | met |
| model_spur_floor: two-tone spur from the model | at least 30 dB | 35.66 dB | 35.61 dB | ff_hot | met |
| model_fullscale: the model's full scale against the transistors' (fit quality) | at most 5% | 0.26% | 2.22% | ff_cold | met |
| model_flat: the model's conversion at 3.1 and 4.8 GHz against its own at 3.5 GHz, less the transistors' likewise, pin- and source-referred | at most 0.25 dB | 0.071 dB | 0.221 dB | ss_hot | met |
| model_range: the model's own full scale | 200 to 300 mV | 250.8 mV | 230.4 mV | ss_hot | met |

The drawn core alone (signoff/lsq_core.toml, five corners) runs DRC in KLayout's deck and Magic, LVS, C extraction and the dropped-contact fault. Its row standing_current (|I(sum) - 21/11·I(ref)| over 2I_u at zero input, with the output stages' loads, at most 1%) reads -0.15 to -0.02% over the corners (worst tt, 0.147%). With wire resistance extracted (`make core-rc`, doc/core_rc.md) it reads -0.222 to -0.076% (worst ff_cold). The core bench also prints each source node's capacitance: 0.85 to 0.93 pF on the main path's 21 IB against 0.58 to 0.61 pF on the replica's 3 IB, 4.4 to 4.7 times the main path's per current, which the sleep mode's wake must answer. The core is drawn in four rows (tails, replica, cascodes, squarer), each a literal string of fingers in common centroid with a dummy at every run end; tests/test_placement.py reads the gates back from the drawn GDS and checks each set's centroid, the sensitivity-weighted first and second moments per row, the dummies and the orientation, and fails on a planted swap of two cascode fingers. The source buses are fed from both ends and the tails' vss bus is strapped, for under 0.1 mV from the far finger (doc/design_notes.md, Layout of lsq_core). The core measures 95.9 by 66.1 um (6336 um², 4793 um² before the redraw). The leesquare configuration's three faults: a PTAT start-up load with its gate on vdd must fail bias_settle; the main shifters sized at half their fingers (schematic and layout alike) must fail model_range, where the model, fitted to the faulty circuit, puts full scale at 418 mV at tt; and the model's T(f) held at its 3.5 GHz value, a slip in the model's own chain, must fail model_flat, which it does at every corner (0.38 to 0.53 dB).

Other figures, each from the run that its document names; doc/sweeps.md, doc/crossings.md and doc/nqs.md were made on the core before its common-centroid redraw, with beta at 0.0509, and were not rerun: full scale over -40 to 85 C (doc/sweeps.md, and the datasheet on the redrawn core); the tails' copy of IB over ss and ff, -40 to 85 C and both resistor corners, within +1.08% of 21 (doc/sweeps.md); the rows that loop, startup, fs and envelope feed at the six crossings, the two vr-loop rows aside (doc/crossings.md), all met, with full scale at 243.4 mV at ff_cold_res_high; fs and flat with a segmented channel (doc/nqs.md); the output interface and supply current at every corner (doc/datasheet.md). The unit device's fT is 2.0 GHz at its sizing density (doc/sizing.png, from `make tables`), below the band.

signoff/pending lists the 2.2% offset aim, the vr follower loop with vg free, and the parts not built yet: the sleep mode with its fault, the drawing of the other leaves and the assembled top level.

## Hook-up

The outputs are low-impedance followers behind an RC low-pass. Per corner, from the interface and fs benches of `make datasheet` (extracted core):

| Figure | tt | ss_cold | ss_hot | ff_hot | ff_cold |
|---|---|---|---|---|---|
| Output common mode, zero input (mV) | 741 | 460 | 629 | 991 | 832 |
| Output resistance per output (ohm) | 587 | 553 | 743 | 611 | 447 |
| Largest load per output for a 500 MHz envelope (fF) | 383 | 366 | 221 | 400 | 603 |
| Conversion gain K at the pins, 3.5 GHz (V/V²) | 1.931 | 2.979 | 1.714 | 1.394 | 2.460 |
| Full-scale output, 0.9·K·FS² (mV) | 113.6 | 147.6 | 84.1 | 82.8 | 148.1 |
| Supply current, 250 mV tone (mA) | 3.214 | 3.819 | 2.510 | 2.892 | 4.421 |
| vref current (uA) | 2.63 | 2.43 | 2.26 | 2.93 | 3.14 |

- The next stage sees each output as about 0.45 to 0.74 kohm at a common mode of 0.46 to 0.99 V, so it must take that range at its input. Loads up to 221 fF per output keep the envelope at 500 MHz at every corner.
- K spreads by 2.1 times over the corners (1.39 V/V² at ff_hot to 2.98 at ss_cold) and the full-scale output by 1.79 times (82.8 to 148.1 mV), so a detection threshold set in volts at the output stands at a share of full scale that moves by as much.
- The output's rejection of a vdd ripple is 51 to 64 dB at 1 MHz but only 12 to 21 dB at 100 MHz at zero input (31 to 46 dB before the replica's load became 21/11 times RL, whose node now has about twice the signal node's time constant); no row holds it, and the datasheet gives it at half of full scale too.
- vref draws 2.26 to 3.14 uA into the vr divider; the benches feed it from 1.2 V through 100 ohm, and the startup bench raises it with vdd and also 5 us after vdd.

## Model

The behavioural model (model/model.py) takes v, the differential voltage at the input pins, through T(f), the units' gate-source drive per volt at the pins over that of a DC gate split, into the law y = a + l·u + b·u² + c·u⁴ of the output against a gate split u, and then through the output's two-pole envelope response. a and l come from a small DC gate split; b and c are fitted to the fs bench's own 3.5 GHz staircase read at the core's gates, because the unit's fT lies below the tone and a DC law read full scale up to 8.7% low (the design review, LR-10 and AR-5). The model also holds the source-to-pin response, the output noise from .noise at zero input and at full scale, and for each device side of the squarer and output stage its threshold σ with the output DC and linear term that a millivolt moves; a model sample draws these, which gives the offset and the mismatch-driven linear term. One command bench, model/bench.py (bench `model`), fits all of it from block simulations of the same netlist at each corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one whole-circuit tone at 3.5 GHz as the transistors' reference, and prints gain_err_pct, spur_dbc, the model's and the transistors' full scale and fs_err_pct. Since b and c are fitted to the same circuit at 3.5 GHz, gain_err_pct and fs_err_pct are fit-quality figures. The bench also runs what no fit reads: whole-circuit tones at 3.1 and 4.8 GHz, at 125 mV peak at the pins and at the 3.5 GHz tone's source amplitude, as the flat bench does, and the twotone bench's run at 80% of the transistors' full scale. It prints the model's change of conversion from 3.5 GHz less the transistors', pin- and source-referred at each frequency, and the worst of the four as flat_db (row model_flat, within 0.25 dB), and the model's 100 MHz beat at the transistors' tone amplitudes over theirs (beat_err_db). model_flat reads 0.071 to 0.221 dB over the corners (worst ss_hot), the beat within 0.06 dB (`make datasheet`, extracted core). It takes 59 to 74 s a corner (the datasheet's model run, five corners at once on 8 cores). Long records run on the model (`make model-sweeps`, doc/model_sweeps.md).

## Use

Two commands do all set-up and checking on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python packages, draws lsq_core, runs every main bench of the whole circuit at tt with the core extracted and without mismatch samples, on all cores, and prints a table of figures; 57 s from a fresh clone on 8 cores with nothing else running (`make` on a fresh clone of 8f7ad07, 2026-12-21, with the Python packages already on the machine) |
| `make test` | draws lsq_core, runs the pytest tests of the measurement scripts, the model, its bench's fits, the datasheet generator and the core's placement (with its swapped-finger fault), then `signoff run signoff/leesquare.toml` and `signoff run signoff/lsq_core.toml` |

Other targets, outside CI, each recording its results in doc/:

| Target | What it does |
|---|---|
| `make layout`, `make layout_plot` | build/gds/lsq_core.gds from scripts/layout_core.py, and doc/lsq_core.png |
| `make tables` | gm/ID, current density and fT tables of the kit's devices into build/sizing, and doc/sizing.png |
| `make sweeps` | the bias and the tails' copy of IB over temperature at ss and ff with res high and low, and full scale over temperature at tt, into doc/sweeps.md |
| `make crossings` | loop, startup, fs and envelope at each crossing of the specification's ranges, into doc/crossings.md |
| `make nqs` | fs and flat with M1 to M4 in three series channel segments, beside the same runs quasi-static, into doc/nqs.md |
| `make contributors` | every device's threshold (or passive) stepped at tt and ss_hot, against the 30-sample σ, into doc/offset_contributors.md and doc/fullscale_contributors.md |
| `make model-sweeps` | the model bench at the five corners, then on the model a 40-point two-tone power sweep, conversion over 3.1 to 4.8 GHz and a 1000-sample offset histogram, into doc/model_sweeps.md |
| `make model-speed` | the model's 40-point sweep against one transistor two-tone run at tt, timed in one run, into doc/model_sweeps.md |
| `make datasheet` | every bench, the model and the interface bench at the five corners, the 30-sample offset run and full scale over temperature, then doc/datasheet.md and its plots |
| `make offset-yield` | the offset bench on 200 samples at ss_hot and ff_hot on seed 7, which CI does not use, into doc/offset_yield.md with σ's 95% interval |
| `make core-rc` | the core bench at the five corners with capacitance only and with wire resistance extracted (sweeps/core_rc.toml), into doc/core_rc.md; rerun with every change to the core's layout |

The project needs these tools, which this kind of machine provides: ngspice (45), Magic, netgen and KLayout (for signoff's DRC, LVS and extraction), the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt (gdstk draws the layout), and `signoff`, the project's sign-off command. Only signoff's last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits, each size with its reason |
| benches/ | one ngspice deck a bench, plus the shared front end, full-scale search and headroom probes |
| model/ | the behavioural model (model.py), its command bench (bench.py) and its long sweeps (sweeps.py) |
| scripts/ | the measurement script (DFT and bandwidth), the layout script, its drawing primitives (finger row, contact column, via stack, tap bar, res_high_po strip, MIM plate) and its plot, the core-rc record, the sizing tables, the contributor steps, the offset-yield record, the datasheet generator, the collation of outside-CI runs |
| sizing/ | the sizing deck |
| sweeps/ | decks and configurations for the runs outside CI (bias sweep, crossings, segmented channel, contributors, the output interface) |
| signoff/ | the two configurations (leesquare.toml for the whole circuit, lsq_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs we wrote, tests/faults the planted faults |
| doc/ | design review, design notes, generated records and plots |

## Documents

| File | Contents |
|---|---|
| doc/datasheet.md | generated by `make datasheet` (scripts/datasheet.py): pins, operating conditions, electrical characteristics over the corners, plots |
| doc/model_sweeps.md | generated by `make model-sweeps` and `make model-speed` (model/sweeps.py) |
| doc/design_review.rst | the faults found in the plan, the circuit, the drawn core and the model, with the fix and the test or run that covers each |
| doc/design_notes.md | each design failure met, with its cause and fix |
| doc/sweeps.md | generated by `make sweeps` (scripts/sweeps.py): bias and full scale over temperature |
| doc/crossings.md | generated by `make crossings` (scripts/runs_table.py) |
| doc/nqs.md | generated by `make nqs` (scripts/runs_table.py, scripts/segment_core.py) |
| doc/offset_contributors.md, doc/fullscale_contributors.md | generated by `make contributors` (scripts/contributors.py) |
| doc/offset_yield.md | generated by `make offset-yield` (scripts/offset_yield.py): offset σ on 200 samples at ss_hot and ff_hot |
| doc/core_rc.md | generated by `make core-rc` (scripts/core_rc.py): the core's standing current with C only and with RC at the five corners |
| doc/sizing.png | generated by `make tables` (scripts/sizing_tables.py): gm/ID and fT of the kit's devices |
| doc/lsq_core.png | generated by `make layout_plot` (scripts/layout_png.py): the drawn core |
