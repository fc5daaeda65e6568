# leesquare

leesquare is an energy detector for the non-coherent IR-UWB receiver of a low-band transceiver (3.1 to 4.8 GHz) on SKY130. It squares the LNA's differential output and delivers the envelope as a differential voltage, outp - outn, which rises with input power. It runs from 1.62 to 1.98 V over -40 to 85 C.

The squarer is the MOS square-law cell with threshold-cancelling shifters. Each half pairs a unit device with a 20-times-wider shifter on one tail of 21 IB, so the unit devices' summed drain current is 2k·Vid² + 2IB. A replica squarer at zero input gives 2IB, and the output is taken between the two. The range follows sqrt(IB/k), the unit overdrive, so a constant-overdrive bias holds IB/k: an OTA forces the gate-source difference between two unit devices and eight at equal current density to vr. vr is a tap of the 1.2 V reference plus a PTAT share of about a third, which holds full scale over temperature.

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
| outp, outn | out | envelope output, outp - outn rises with input power; 100 fF load each |
| vref | in | 1.2 V reference, through 100 ohm in the benches |
| vdd, vss | supply | 1.62 to 1.98 V |

One file a block, in `cells/`: lsq_input, lsq_core, lsq_output (used twice), lsq_bias, lsq_ota, lsq_ptat, and `leesquare.sp`, which only wires them. lsq_core is drawn by `scripts/layout_core.py` (gdstk), in common centroid, and every bench simulates it extracted from that layout.

![lsq_core](doc/lsq_core.png)

## Model

The behavioural model (model/model.py) takes v, the differential voltage at the input pins, through T(f), the units' gate-source drive per volt at the pins over that of a DC gate split, into the static law y = a + l·u + b·u² + c·u⁴ of the output against a gate split u, and then through the output's two-pole envelope response. It also holds the source-to-pin response, the output noise from .noise at zero input and at full scale, and for each device side of the squarer and output stage its threshold σ with the output DC and linear term that a millivolt moves; a model sample draws these, which gives the offset and the mismatch-driven linear term. One command bench, model/bench.py (bench `model`), fits all of it from block simulations of the same netlist at each corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs one whole-circuit tone at 3.5 GHz as the transistors' reference, and prints gain_err_pct and spur_dbc. Long records run on the model (`make model-sweeps`, doc/model_sweeps.md).

## Results

All figures come from one run, the CI run of 2026-12-21 (`.ci/run` on a clean clone of the commit "Replica pairs at four times the unit's length (offset attempt 2, attempt 3 recorded); datasheet, model sweeps, contributor, crossing and sweep records on the new core", 13 min 9 s on 8 cores), which calls `signoff run signoff/leesquare.toml` and `signoff run signoff/lsq_core.toml`; both end SIGNOFF PASS. lsq_core is extracted from its drawn layout (capacitance only), and the other blocks are schematics with junction areas and estimated wire loads; signoff labels such a mixed netlist "schematic" in its tables. The model's rows come from the model bench on the same netlist. The corners are the specification's: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). doc/datasheet.md gives the same figures with their minimum and maximum over the corners.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| swing_tt: output change, 3.5 GHz tone at 250 mV peak | at least 100 mV | 100.9 mV | 100.9 mV | tt | met |
| envelope_bw: envelope -3 dB bandwidth | at least 500 MHz | 896 MHz | 714 MHz | ss_hot | met |
| fs_range: full-scale input range, peak differential | 200 to 300 mV | 252.1 mV | 232.6 mV | ss_cold | met |
| flatness: conversion against 3.5 GHz, 3.1 to 4.8 GHz | at most 3 dB | 0.60 dB | 0.61 dB | ss_cold | met |
| twotone_spur: 100 MHz tone over 200 MHz spur at 80% of full scale | at least 30 dB | 35.4 dB | 35.4 dB | tt | met |
| offset_3sigma: output DC at zero input over the sample's own full-scale output, 30 samples at every corner | within ±10% | mean -0.17%, σ 2.59% | -9.22% | ss_hot, mean - 3σ | met |
| snr: 500 MHz bandwidth, from .noise | at least 40 dB | 56.4 dB | 54.0 dB | ss_hot | met |
| bias_settle: bias error 2 us after a 10 us ramp | at most 5% | 0.20% | 0.39% | ss_cold | met |
| supply_current: at 1.8 V, typical | at most 3.6 mA | 3.375 mA | 3.375 mA | tt | met |
| bias_loop_pm: phase margin of the bias loop | at least 60 deg | 89.1 deg | 86.8 deg | ff_hot | met |
| model_gain: model against transistors, conversion gain at 3.5 GHz | at most 10% | 4.27% | 5.42% | ss_hot | met |
| model_spur (stretch): two-tone spur from the model | at least 36 dB | 35.65 dB | 35.63 dB | ff_hot | unmet, printed |

The offset's σ is 2.59, 2.62, 3.03 and 2.79% at tt, ss_cold, ss_hot and ff_hot, against contributor root sums of 2.50% (tt) and 2.92% (ss_hot) on the schematic (doc/offset_contributors.md). The row is met on the locked draw but stays marginal in expectation: other seeds at ss_hot reach -10.4 to +11.6% (doc/design_notes.md, Offset and its measurement). The model's spur misses its 36 dB stretch, as DR-10 of the design review expects of a quartic.

Rows of our own, from the design reviews:

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| fs_typical: full scale at tt | 243.75 to 256.25 mV | 252.1 mV | 252.1 mV | tt | met |
| fs_spread: full scale at every corner | 205 to 292.5 mV | 252.1 mV | 232.6 mV | ss_cold | met |
| fs_corners: full scale at every corner, within 8% of 250 mV | 230 to 270 mV | 252.1 mV | 232.6 mV | ss_cold | met |
| fs_mismatch: full scale, 30 samples at every corner | 200 to 300 mV | σ 5.2 mV | 221.4 mV | ss_cold, sample 2 | met |
| flatness_source: flatness from the source's open-circuit voltage | at most 3 dB | 1.82 dB | 1.98 dB | ss_hot | met |
| harmonic_rejection: DC change over the 2f ripple, 3.1 to 4.8 GHz | at least 20 dB | 29.6 dB | 27.8 dB | ff_hot | met |
| supply_margin: supply current at tt | at most 3.42 mA | 3.375 mA | 3.375 mA | tt | met |
| vr_loop_pm: phase margin of the vr stage | at least 60 deg | 69.5 deg | 67.3 deg | ff_hot | met |
| vr_feedback: MB's current times the vr stage's resistance, over vr | at most 5% | 0.0036% | 0.0046% | ss_hot | met |
| ota_headroom, ota_tail_headroom: bias OTA Vds - Vdsat | at least 0 mV | 341, 399 mV | 206, 353 mV | ss_cold, ss_hot | met |
| tail_headroom: squarer tails and cascodes at full scale | at least 0 mV | 141 mV | 109 mV | ss_hot | met |
| sink_headroom: follower sinks at full scale | at least 0 mV | 445 mV | 176 mV | ss_cold | met |
| model_spur_floor: two-tone spur from the model | at least 30 dB | 35.65 dB | 35.63 dB | ff_hot | met |

The drawn core alone (signoff/lsq_core.toml, same run) ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic, an LVS match, C extraction, and the dropped-contact fault caught by LVS. Its row standing_current (|I(sum) - I(ref)| over 2IB at zero input, at most 1%) reads 0.051% at tt and 0.168% at ss_hot, and the core measures 82.0 by 36.7 um (3009 um²). The leesquare configuration's two faults are caught: a PTAT start-up load with its gate on vdd fails bias_settle, and the main shifters sized at half their fingers (schematic and layout alike) fail model_gain, at 18.3% at ss_hot.

Other figures, each from the run that its document names: full scale over -40 to 85 C at tt (doc/sweeps.md and the datasheet); the rows that loop, startup, fs and envelope feed at the six crossings (doc/crossings.md); fs and flat with a segmented channel (doc/nqs.md); supply current at every corner, 2.80 to 3.97 mA, and K and full-scale output per corner (doc/datasheet.md). The model's 40-point two-tone sweep runs about 1700 times faster than one transistor two-tone run (doc/model_sweeps.md). The unit device's fT is 2.8 GHz at its sizing density (doc/sizing.png, from `make tables`), below the band.

`signoff/pending` is empty: every row is met, and the stretch row model_spur is printed unmet.

## Use

Two commands do all set-up and checking on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python packages, draws lsq_core, runs every main bench of the whole circuit at tt with the core extracted, and prints a table of figures |
| `make test` | draws lsq_core, runs the pytest tests of the measurement scripts, the model, its bench's fits and the datasheet generator, then `signoff run signoff/leesquare.toml` and `signoff run signoff/lsq_core.toml` |

Other targets, outside CI, each recording its results in doc/:

| Target | What it does |
|---|---|
| `make layout`, `make layout_plot` | build/gds/lsq_core.gds from scripts/layout_core.py, and doc/lsq_core.png |
| `make tables` | gm/ID, current density and fT tables of the kit's devices into build/sizing, and doc/sizing.png |
| `make sweeps` | the bias over temperature at ss and ff with res high and low, and full scale over temperature at tt, into doc/sweeps.md |
| `make crossings` | loop, startup, fs and envelope at each crossing of the specification's ranges, into doc/crossings.md |
| `make nqs` | fs and flat with M1 to M4 in three series channel segments, beside the same runs quasi-static, into doc/nqs.md |
| `make contributors` | every device's threshold (or passive) stepped at tt and ss_hot, against the 30-sample σ, into doc/offset_contributors.md and doc/fullscale_contributors.md |
| `make model-sweeps` | the model bench at the four corners, then on the model a 40-point two-tone power sweep, conversion over 3.1 to 4.8 GHz and a 1000-sample offset histogram, into doc/model_sweeps.md |
| `make model-speed` | the model's 40-point sweep against one transistor two-tone run at tt, timed in one run, into doc/model_sweeps.md |
| `make datasheet` | every bench and the model at the four corners, the 30-sample offset run and full scale over temperature, then doc/datasheet.md and its plots |

The project needs these tools, which this kind of machine provides: ngspice (45), Magic, netgen and KLayout (for signoff's DRC, LVS and extraction), the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt (gdstk draws the layout), and `signoff`, the project's sign-off command. Only signoff's last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits, each size with its reason |
| benches/ | one ngspice deck a bench, plus the shared front end, full-scale search and headroom probes |
| model/ | the behavioural model (model.py), its command bench (bench.py) and its long sweeps (sweeps.py) |
| scripts/ | the measurement script (DFT and bandwidth), the layout script and its plot, the sizing tables, the contributor steps, the datasheet generator, the collation of outside-CI runs |
| sizing/ | the sizing deck |
| sweeps/ | decks and configurations for the runs outside CI (bias sweep, crossings, segmented channel, contributors) |
| signoff/ | the two configurations (leesquare.toml for the whole circuit, lsq_core.toml for the drawn core), the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs we wrote, tests/faults the planted faults |
| doc/ | design review, design notes, generated records and plots |

## Documents

| File | Contents |
|---|---|
| doc/datasheet.md | generated by `make datasheet` (scripts/datasheet.py): pins, operating conditions, electrical characteristics over the corners, plots |
| doc/model_sweeps.md | generated by `make model-sweeps` and `make model-speed` (model/sweeps.py) |
| doc/design_review.rst | the faults found in the plan and in the first circuit, with the fix and the test or run that covers each |
| doc/design_notes.md | each design failure met, with its cause and fix |
| doc/sweeps.md | generated by `make sweeps` (scripts/sweeps.py): bias and full scale over temperature |
| doc/crossings.md | generated by `make crossings` (scripts/runs_table.py) |
| doc/nqs.md | generated by `make nqs` (scripts/runs_table.py, scripts/segment_core.py) |
| doc/offset_contributors.md, doc/fullscale_contributors.md | generated by `make contributors` (scripts/contributors.py) |
| doc/sizing.png | generated by `make tables` (scripts/sizing_tables.py): gm/ID and fT of the kit's devices |
| doc/lsq_core.png | generated by `make layout_plot` (scripts/layout_png.py): the drawn core |
