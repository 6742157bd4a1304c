# 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

A power amplifier for the 2.45 GHz radio of a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V, 3.3 V typical) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. A static range pin drops the output by about 9 dB. Nothing is trimmed.

A common-source driver with an HV cascode takes the input from 50 ohm. A coil from VBAT and a series MIM hand its output to a stack of three HV nMOS devices, whose upper gates are held by series MIM capacitors. The upper two devices sit in the kit's isolbox with their bulks at their sources, and a ladder from VBAT to a VGS replica sets the middle gate. An L match with the choke as its shunt inductor drives 50 ohm. A constant-gm reference biases the driver and the bottom stack device, and the range pin switches five of the driver's seven units.

The stack core is drawn by a klayout.db script (`layout/stack_core.py`), and every whole-amplifier bench simulates its extracted netlist at every corner.

```
 vbat ───┬──────────────┬───────────────┬──────────────────┐        vbat_pa
         │              │               │                  │           │
 rfin ──►│ pa_driver ───┴─ pa_interstage ─► stack_core ─────┴─ pa_output_match ──► rfout
         │ 7 units +    │  coil, MIM,     │  M1 M2 M3,             choke, MIM,      50 ohm
         │ cascode      │  decoupling     │  C2 C3, ladder         decoupling
         │  ▲ vb_drv, vb_drv_sw, vcas     │  ▲ vg1
 range ─►│ pa_bias ─────────────────────────┘
         │ constant-gm reference, replicas, range switch
 vss ────┴───────────────────────────────────────────────────────────────────────
```

The coil model (`coil`) is the lumped inductor with its 0.2 ohm/nH metal resistance, in parallel with the loss resistance that gives the whole coil Q = 15 at 2.45 GHz. Every other device is a kit device.

![Drawn stack core](doc/layout.png)

## Results

Figures from `signoff run signoff/pa.toml` of 2026-12-22 at commit 6f3b558 (kit corners, 2.45 GHz, high range at 0 dBm available drive unless stated), the run behind the datasheet (`doc/datasheet.md`). Every figure of the whole amplifier is simulated with the extracted stack core (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics, which signoff's table calls "on the schematic". Rows marked open are listed with their reason in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Output power, high range (dBm) | at least 9 | 13.38 | 11.83 | 9.74 | 14.51 | 13.25 | met |
| Output power, low range (dBm) | at least 0 | 6.07 | 3.84 | 0.28 | 9.39 | 6.11 | met |
| Gain step at -20 dBm (dB) | 8 to 14 | 11.52 | 11.74 | 11.42 | 11.50 | 11.26 | met |
| High less low range at 0 dBm (dB) | 6 to 12 | 7.31 | 8.00 | 9.45 | 5.13 | 7.14 | open at ff_cold |
| Efficiency, stack supply (%) | at least 25 | 32.8 | 34.1 | 25.4 | 33.1 | 28.5 | met |
| Supply current at 3.3 V, 27 C (mA) | at most 25 | 23.5 | 22.7 | 22.7 | 24.1 | 24.1 | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.40 | 1.94 | 2.43 | 1.05 | 1.38 | met |
| Greatest \|delta\| | below 1 | 0.25 | 0.25 | 0.25 | 0.25 | 0.24 | met |
| Stack swing spread at 3.6 V (%) | at most 15 | 6.7 | 12.1 | 12.1 | 4.5 | 4.4 | met |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 3.18 | 3.17 | 3.21 | 3.16 | 3.19 | met |
| Peak drain-to-bulk at 3.6 V (V) | below 12 | 5.12 | 5.10 | 5.08 | 5.16 | 5.13 | met |
| Bias start-up (us) | at most 10 | 0.08 | 0.09 | 0.08 | 0.07 | 0.07 | met |
| Peak stress at power-up, 3.6 V (V) | at most 3.3 | 3.16 | 3.14 | 3.18 | 3.19 | 3.18 | met |
| Model less transistors at 0 dBm (dB) | within 1 | -0.14 | -0.06 | +0.08 | -0.08 | -0.10 | met |
| AM-PM to 1 dB compression, model (deg) | aim 5 | 31.0 | 43.9 | 38.1 | 18.4 | 20.1 | missed (stretch) |
| Phase rotation, worst stage (deg) | aim 10 | 37.2 | 35.4 | 42.0 | 34.8 | 39.9 | missed (stretch) |
| Phase rotation across the stack (deg) | aim 30 | 41.4 | 41.2 | 45.7 | 38.1 | 38.2 | missed (stretch) |

Ten mismatch samples at tt keep the gain step between 11.36 and 11.69 dB and, at 3.6 V, the swing spread between 6.28 and 6.98%. The power-up figure is the greatest peak over every device in the first 200 ns after the cell connects with a 1 ns edge, drive present. The bias block's nodes and a quarter of C2 step up with the cell through capacitors returned to VBAT, and the worst device is then in the bias block or the driver's cascode.

The drawn core alone, from `signoff run signoff/stack_core.toml` at the same commit, on its extracted netlist:

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Stack swing spread at 3.6 V, core alone (%) | at most 15 | 6.8 | 12.0 | 11.8 | 4.3 | 4.4 | met |

The core is 10,241 um2 with 373 fF of extracted wiring. It has zero DRC errors in the kit's KLayout deck, and its extracted netlist with the drawn isolboxes matches the schematic (pex). Signoff's LVS stops on the isolbox in the schematic, which is listed with a `tool:` reason, and the kit's own LVS (`make lvs-kit`) matches every device but the isolboxes' n-region terminals. The four planted faults are caught: a range-pin inversion in the bias by the row `range_ratio`, M3's contact ring tied to d2 in the layout by the isolbox read-back, a crest device drawn at 8 um where 2 um is meant by the core's row `core_vds_balance`, and the interstage slip by the model's row `model_pout`.

The corner crossings and the ruggedness study at 3.6 V are in `doc/studies.md`. Under a detuned antenna (VSWR 3) M3 reaches 4.5 to 5.0 V at the worst phase and 5.14 V with 3 dB of overdrive, over its 3.3 V rating and close to its 5.2 V breakdown, which is not mended.

The behavioural model (`model/pa_model.sv`, described in `doc/model.md`) is fitted at every corner from stepped runs of the driver and the core on the extracted netlist, in the same run. Its output at 0 dBm agrees with the transistors within 0.14 dB at every corner (row `model_agreement`, limit 1 dB), and its AM-PM up to 1 dB compression is 18 to 44 degrees against the stretch aim of 5. A planted slip in the interstage (a tenth of the series MIM) takes the model's output under 9 dBm and is caught by the row `model_pout`. The sweeps from -30 to +6 dBm in both ranges are in `doc/model_sweeps.md`, and `doc/datasheet.md` collects every figure by corner.

## Use

Build the core's layout and its extracted netlist, then run the sign-off of both configurations and print what is still pending:

    make layout
    make signoff

Run the measurement and layout tests, then everything above:

    make test

While working, one bench at one corner, the gate-capacitor table, a picture of the core and the kit's own LVS of the core:

    make sim BENCH=high CORNER=tt
    make caps
    make layout-png
    make lvs-kit

The studies outside CI, whose results are in `doc/studies.md`:

    make crossings
    make rugged

The model's power sweeps in both ranges at every corner, each from a fresh model bench run and tabled in `doc/model_sweeps.md`, then the high bench at a few input powers at tt against the model's tt curve:

    make sweeps
    make sweep-check

The datasheet's plots are redrawn from a finished run by `python3 doc/plots.py --sweeps build/sweeps --run build/signoff/pa --out doc`.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45, Icarus Verilog 13, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. CI (`.ci/run`) installs make, pytest and matplotlib (and Icarus Verilog, should it be missing) and runs `make test`. In the run of commit fb924e3 on a clean clone with an empty HOME, `.ci/run` took 25 min 12 s of wall time on 8 cores, of which `make test` took 1508 s. Commit cafb9a2 pinned to two cores (`taskset -c 0,1`) took 80 min 46 s, of which `make test` took 4842 s. The model bench and its planted fault take about half of its processor time, because each fits the model from four transistor runs at all five corners.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `pa_driver`, `pa_interstage`, `stack_core`, `pa_bias`, `pa_output_match`, `coil`, and the wiring `pa_top` |
| `layout/` | the core's drawing script, the script that adds the drawn isolboxes to Magic's netlist, the CDL writer for the kit's LVS and the picture script |
| `benches/` | ngspice decks, one a bench (`high`, `low`, `gain`, `stability`, `startup`, `powerup`, `coil`, `core`, and the operating-point benches `core_op`, `bias_op`, `stack_balance`), and the model bench's stepped block runs |
| `measure/` | post-processing of the benches' raw files into figures |
| `model/` | the behavioural model (`pa_model.sv`), its sweep top and testbench, and the model bench's fits, report and sweep check |
| `design/` | gate-capacitor and compensation sizing (`stack_caps.py`), its typed-in operating point and its one-device decks |
| `signoff/` | the locked limits, the project's two configurations and the pending list |
| `study/` | the corner-crossing, ruggedness and sweep-check studies, run by make and never by CI |
| `doc/` | datasheet, stack design note, model note and sweeps, design review table, studies, design failures, and the plots with their script |
| `tests/` | tests of the measurement, sizing and layout scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Design notes

- The ground port of every block is `vss`, not `gnd`. ngspice treats a node named `gnd` as global ground, even as a subcircuit port, so ground bond inductance could not be simulated under that name.
- The range pin switches five of the driver's seven units (their bias is grounded in the low range) instead of scaling the mirror current. The current density of the units stays the same in both ranges, so the step holds at full drive, and the driver and its bias have a port for it (`vb_drv_sw`).
- The benches place 1 nH of bond wire in series with `vbat` and `vbat_pa` and 0.1 nH (an exposed pad with ten down-bonds) in series with `vss`. The load's return current through that ground inductance is what sets the amplifier's reverse gain, so the package must hold it at that level.
- M2's isolbox n-region sits at VBAT and M3's is fed from its own drain through 10 kohm. Tied straight to the drains, the p-well capacitances across the common-gate devices gave the output a negative resistance.
- A diode-connected HV nMOS from d3 to g3 (the crest device) lifts M3's gate at the drain's crest, so d2 follows and M3 does not take the excess swing when slow and cold. It is off at idle and at the trough, where C3 holds g3, so C3 can be large enough for the output and efficiency at 2.7 V and 85 C.
- A quarter of C2 returns to VBAT rather than ground. At 2.45 GHz both are ground, and at power-up it lifts M2's gate with the cell while M3's gate follows the cell through C3.
- The core is signed off with Magic's extraction plus the drawn isolboxes, which `layout/add_isolboxes.py` reads back from the GDS, because Magic and netgen know no isolbox. Signoff's own LVS cannot read the isolbox in the schematic, so that item stays open with a `tool:` reason, and `make lvs-kit` runs the kit's KLayout LVS, which matches every device and fails only on the isolboxes' n-region terminals.
