# leesquare

leesquare is an energy detector for the non-coherent IR-UWB receiver of a low-band transceiver (3.1 to 4.8 GHz) on SKY130. It squares the LNA's differential output and delivers the envelope as a differential voltage, outp - outn, which rises with input power. It runs from 1.62 to 1.98 V over -40 to 85 C.

The squarer is the MOS square-law cell with threshold-cancelling shifters. Each half pairs a unit device with a 20-times-wider shifter on one tail of 21 IB, so the unit devices' summed drain current is 2k·Vid² + 2IB. A replica squarer at zero input gives 2IB, and the output is taken between the two. The range follows sqrt(IB/k), the unit overdrive, so a constant-overdrive bias holds IB/k: an OTA forces the gate-source difference between a unit device and a four-times-wider one at equal current to a fraction of the 1.2 V reference.

## Block diagram

```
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

One file a block, in `cells/`: lsq_input, lsq_core, lsq_output (used twice), lsq_bias, lsq_ota, and `leesquare.sp`, which only wires them.

## Results

All figures come from one run, the CI run of 2026-12-20 (`.ci/run` on a clean clone, which calls `signoff run signoff/leesquare.toml`), on the schematic netlists (kit devices with junction areas and estimated wire loads, no layout yet), at the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 85 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low). No figure is extracted and none comes from the model yet.

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| swing_tt: output change, 3.5 GHz tone at 250 mV peak | at least 100 mV | 107.5 mV | 107.5 mV | tt | met |
| envelope_bw: envelope -3 dB bandwidth | at least 500 MHz | 1015 MHz | 790 MHz | ss_hot | met |
| fs_range: full-scale input range, peak differential | 200 to 300 mV | 246.9 mV | 205.8 mV | ss_hot | met |
| flatness: conversion against 3.5 GHz, 3.1 to 4.8 GHz | at most 3 dB | 0.53 dB | 0.54 dB | ss_cold | met |
| twotone_spur: 100 MHz tone over 200 MHz spur at 80% of full scale | at least 30 dB | 35.2 dB | 34.9 dB | ss_cold | met |
| offset_3sigma: output DC at zero input, 30 samples | within ±10% | sigma 2.6% | -9.0% | tt, mean - 3 sigma | met |
| snr: 500 MHz bandwidth, from .noise | at least 40 dB | 55.8 dB | 51.1 dB | ff_hot | met |
| bias_settle: bias error 2 us after a 10 us ramp | at most 5% | 0.0006% | 0.03% | ss_hot | met |
| supply_current: at 1.8 V, typical | at most 3.6 mA | 3.20 mA | 3.20 mA | tt | met |
| bias_loop_pm: phase margin of the bias loop | at least 60 deg | 84.8 deg | 76.1 deg | ff_hot | met |
| model_gain, model_spur (stretch) | | | | | pending, no model yet |

Rows of our own, from the design review:

| Row | Limit | tt | Worst | Worst at | Status |
|---|---|---|---|---|---|
| fs_typical: full scale at tt | 243.75 to 256.25 mV | 246.9 mV | 246.9 mV | tt | met |
| fs_spread: full scale at every corner | 205 to 292.5 mV | 246.9 mV | 205.8 mV | ss_hot | met |
| fs_mismatch: full scale, 30 samples at every corner | 200 to 300 mV | 219.9 to 277.5 mV | 186.3 mV | ff_hot, sample 14 | pending |
| offset_corners: offset, 30 samples at every corner | within ±10% | sigma 2.6% | -9.8% | ss_hot, mean - 3 sigma | met |
| vr_loop_pm: phase margin of the vr stage | at least 60 deg | 68.1 deg | 68.1 deg | tt | met |
| vr_feedback: MB's current times the vr stage's resistance, over vr | at most 5% | 0.024% | 0.065% | ff_hot | met |
| ota_headroom, ota_tail_headroom: bias OTA Vds - Vdsat | at least 0 mV | 415, 327 mV | 239, 268 mV | ss_cold, ss_hot | met |
| tail_headroom: squarer tails at full scale | at least 0 mV | 143 mV | 46 mV | ss_cold | met |
| sink_headroom: follower sinks at full scale | at least 0 mV | 550 mV | 146 mV | ss_cold | met |

What is not met or not built yet stands in `signoff/pending`: the model and its rows, the drawn and extracted lsq_core, the planted faults, the datasheet, the crossings, the non-quasi-static runs and the hot corners of fs_mismatch. Full scale falls with temperature (doc/sweeps.md, from `make sweeps`), and the unit device's fT is 2.7 GHz (doc/sizing.png, from `make tables`), below the band.

## Use

Two commands do all set-up and checking on a fresh machine of this kind:

| Command | What it does |
|---|---|
| `make` | the main job: installs the Python packages, runs every main bench of the whole circuit at tt and prints a table of figures |
| `make test` | the pytest tests of the measurement scripts, then `signoff run signoff/leesquare.toml` |

Other targets: `make tables` (gm/ID, current density and fT tables of the kit's devices into build/sizing, and doc/sizing.png), `make sweeps` (the bias over temperature and corners, and full scale over temperature, into doc/sweeps.md).

The project needs these tools, which this kind of machine provides: ngspice (45), the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the project's sign-off command. Only signoff's last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which `.ci/run` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | the SPICE subcircuits, each size with its reason |
| benches/ | one ngspice deck a bench, plus the shared front end, full-scale search and headroom probes |
| scripts/ | the measurement script (DFT and bandwidth), the sizing tables |
| sizing/ | the sizing deck |
| sweeps/ | the bias sweep deck and its configuration, run by `make sweeps` outside CI |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs we wrote |
| doc/ | design review, design notes, sweeps and plots |

## Documents

| File | Contents |
|---|---|
| doc/design_review.rst | the faults found in the plan, with the fix and the test or run that covers each |
| doc/design_notes.md | each design failure met, with its cause and fix |
| doc/sweeps.md | generated by `make sweeps` (scripts/sweeps.py): bias and full scale over temperature |
| doc/sizing.png | generated by `make tables` (scripts/sizing_tables.py): gm/ID and fT of the kit's devices |
