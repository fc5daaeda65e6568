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

RESULTS_TABLE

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
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests; tests/cases holds the inputs we wrote |
| doc/ | design review, design notes, sweeps and plots |
