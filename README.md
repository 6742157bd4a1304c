# 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

A power amplifier for the 2.45 GHz radio of a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V, 3.3 V typical) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. A static range pin drops the output by about 9 dB. Nothing is trimmed.

A common-source driver with an HV cascode takes the input from 50 ohm. A coil from VBAT and a series MIM hand its output to a stack of three HV nMOS devices, whose upper gates are held by series MIM capacitors. The upper two devices sit in the kit's isolbox with their bulks at their sources, and a ladder from VBAT to a VGS replica sets the middle gate. An L match with the choke as its shunt inductor drives 50 ohm. A constant-gm reference biases the driver and the bottom stack device, less a term that rises with the cell and falls with temperature, and the range pin switches five of the driver's seven units. The stack, the interstage and the output match return to a ground port of their own. A swing guard senses the drain-source swing of each stacked device and of the driver's cascode and, above its threshold, steers part of the driver replica's current away. Diode clamps in M3's and M2's gate paths limit the stack's swing within RF cycles, before the guard's loop acts.

The stack core is drawn by a klayout.db script (`layout/stack_core.py`), and every whole-amplifier bench simulates its extracted netlist at every corner.

```
 vbat ───┬──────────────┬───────────────┬──────────────────┐        vbat_pa
         │              │               │                  │           │
 rfin ──►│ pa_driver ───┴─ pa_interstage ─► stack_core ─────┴─ pa_output_match ──► rfout
         │ 7 units +    │  coil, MIM,     │  M1 M2 M3,             choke, MIM,      50 ohm
         │ cascode      │  feed RC,       │  C2 C3, ladder,        decoupling
         │    │ drv_out, cs               │  clamps, sensors
         │    ▼         │                 │    │ sns
         │ pa_guard ◄──────────────────────────┘
         │ cascode sensor, detector, filter, steering
         │    │ gth, glim ▲   ▼ vb_drv
         │  ▲ vb_drv, vb_drv_sw, vcas     │  ▲ vg1
 range ─►│ pa_bias ─────────────────────────┘
         │ constant-gm reference, cell and temperature terms, replicas, range switch, guard threshold
 vss ────┴──────────── pa_driver, its termination, pa_bias, pa_guard
 vss_pa ────────────── pa_interstage, stack_core, pa_output_match
```

The coil model (`coil`) is the lumped inductor with its 0.2 ohm/nH metal resistance, in parallel with the loss resistance that gives the whole coil Q = 15 at 2.45 GHz. Every other device is a kit device.

![Drawn stack core](doc/layout.png)

## Results

Figures from `.ci/run` on a clean clone of commit 46f6b9f of 2026-12-22 (kit corners, 2.45 GHz, high range at 0 dBm available drive unless stated), the run behind the datasheet (`doc/datasheet.md`). Every figure of the whole amplifier is simulated with the extracted stack core (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics, which signoff's table calls "on the schematic". Rows marked open are listed with their reason in `signoff/pending`. The margin is the worst figure's distance from its limit, positive when the row is met.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Output power, high range (dBm) | at least 9 | 13.66 | 12.22 | 10.41 | 14.63 | 13.63 | +1.41 (ss_hot) | met |
| Output power, low range (dBm) | at least 0 | 6.38 | 4.58 | 2.03 | 8.89 | 6.66 | +2.03 (ss_hot) | met |
| Gain step at -20 dBm (dB) | 8 to 14 | 10.61 | 10.80 | 10.46 | 10.70 | 10.36 | +2.36 (ff_hot) | met |
| High less low range at 0 dBm (dB) | 6 to 12 | 7.28 | 7.64 | 8.38 | 5.74 | 6.97 | -0.26 (ff_cold) | open |
| Efficiency, stack supply (%) | at least 25 | 38.4 | 40.0 | 30.7 | 39.1 | 34.1 | +5.7 (ss_hot) | met |
| Supply current at 3.3 V, 27 C (mA) | at most 25 | 21.7 | 21.0 | 21.0 | 22.1 | 22.1 | +2.9 (ff) | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 1.87 | 1.83 | 1.86 | 2.14 | 2.15 | +0.83 (ss_cold) | met |
| Greatest \|delta\| | below 1 | 0.59 | 0.59 | 0.59 | 0.56 | 0.56 | +0.41 (tt) | met |
| Stack swing spread at 3.6 V (%) | at most 15 | 8.1 | 13.5 | 12.5 | 5.8 | 3.2 | +1.5 (ss_cold) | met |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 2.97 | 2.93 | 2.89 | 3.08 | 3.01 | +0.22 (ff_cold) | met |
| Peak drain-to-bulk at 3.6 V (V) | below 12 | 4.76 | 4.76 | 4.73 | 4.75 | 4.71 | +7.24 (tt) | met |
| Bias start-up (us) | at most 10 | 0.11 | 0.11 | 0.11 | 0.10 | 0.09 | +9.89 (ss_hot) | met |
| Peak stress at power-up, 3.6 V (V) | at most 3.3 | 3.18 | 3.16 | 3.15 | 3.21 | 3.20 | +0.09 (ff_cold) | met |
| Small-signal gain at -20 dBm, high range (dB) | 12.6 to 16.6 | 14.34 | 12.13 | 11.88 | 16.18 | 16.23 | -0.72 (ss_hot) | open |
| Output at 0 dBm, ceiling (dBm) | at most 13 | 13.66 | 12.22 | 10.41 | 14.63 | 13.63 | -1.63 (ff_cold) | open |
| Low range supply current at 3.3 V, 27 C (mA) | at most 10 | 8.61 | 7.52 | 7.52 | 9.74 | 9.74 | +0.26 (ff) | met |
| Model less transistors at 0 dBm, magnitude (dB) | within 1 | 0.13 | 0.01 | 0.18 | 0.19 | 0.15 | +0.81 (ff_cold) | met |
| AM-PM to 1 dB compression, model (deg) | aim 5 | 23.6 | 34.9 | 27.2 | 16.3 | 10.9 | | missed (stretch) |
| Phase rotation, worst stage (deg) | aim 10 | 41.4 | 38.2 | 43.9 | 40.5 | 44.6 | | missed (stretch) |
| Phase rotation across the stack (deg) | aim 30 | 47.0 | 45.4 | 49.6 | 44.5 | 45.0 | | missed (stretch) |

The first three rows from the gain window down are the project's own, as is the range step at 0 dBm. Ten mismatch samples at tt keep the gain step between 10.50 and 10.72 dB and the high range's small-signal gain between 13.69 and 15.18 dB, and at 3.6 V the swing spread between 7.85 and 8.62%. The power-up figure is the greatest peak over every device in the first 200 ns after the cell connects with a 1 ns edge, drive present.

The gain at -20 dBm spans 4.35 dB over the corners, against 7.84 dB before the cell and temperature terms and the second ground port (`signoff run signoff/pa.toml` at commit 6f3b558). `make split` gives the share of each cause in `doc/studies.md`. The cell and the temperature now move it by a few tenths of a dB. The resistor's corner still moves every bias current and the capacitor's corner the interstage's tuning, so the window's lower bound and the output ceiling stay open, with their attempts in `doc/failures.md`.

The drawn core alone, from the same CI run's `signoff run signoff/stack_core.toml`, on its extracted netlist:

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Stack swing spread at 3.6 V, core alone (%) | at most 15 | 6.9 | 11.7 | 11.1 | 5.9 | 2.3 | +3.3 (ss_cold) | met |

The core is 10,241 um2 with 373 fF of extracted wiring. It has zero DRC errors in the kit's KLayout deck, and its extracted netlist with the drawn isolboxes matches the schematic (pex). Signoff's LVS stops on the isolbox in the schematic, which is listed with a `tool:` reason, and the kit's own LVS (`make lvs-kit`) matches every device but the isolboxes' n-region terminals. Five planted faults are caught: a range-pin inversion in the bias by the row `range_ratio`, the cell term's resistor returned to the cascode tap by `gain_window_high`, M3's contact ring tied to d2 in the layout by the isolbox read-back, a crest device drawn at 8 um where 2 um is meant by the core's row `core_vds_balance`, and the interstage slip by the model's row `model_pout`.

The corner crossings, the gain split and the ruggedness study at 3.6 V are in `doc/studies.md`. Under a detuned antenna (VSWR 3) M3 reached 4.5 to 5.0 V at the worst phase and 5.14 V with 3 dB of overdrive in the study before this circuit, over its 3.3 V rating and close to its 5.2 V breakdown, which is not mended. On this circuit the study's first runs at tt put M3 at 5.5 V once settled and at 7.05 V just after a load step from 50 ohm (Studies outside CI, Ruggedness).

The behavioural model (`model/pa_model.sv`, described in `doc/model.md`) is fitted at every corner from stepped runs of the driver and the core on the extracted netlist, in the same run. Its output at 0 dBm agrees with the transistors within 0.19 dB at every corner (row `model_agreement`, limit 1 dB), and its AM-PM up to 1 dB compression is 11 to 35 degrees against the stretch aim of 5. A planted slip in the interstage (a tenth of the series MIM) takes the model's output under 9 dBm and is caught by the row `model_pout`. The sweeps from -30 to +6 dBm in both ranges are in `doc/model_sweeps.md`, and `doc/datasheet.md` collects every figure by corner.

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

The studies outside CI, whose results are in `doc/studies.md`: the benches at the corner crossings, the ruggedness study, and the gain at tt with one cause moved at a time:

    make crossings
    make rugged
    make split

The model's power sweeps in both ranges at every corner, each from a fresh model bench run and tabled in `doc/model_sweeps.md`, then the high bench at a few input powers at tt against the model's tt curve:

    make sweeps
    make sweep-check

The datasheet's plots are redrawn from a finished run by `python3 doc/plots.py --sweeps build/sweeps --run build/signoff/pa --out doc`.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45, Icarus Verilog 13, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. CI (`.ci/run`) installs make, pytest and matplotlib (and Icarus Verilog, should it be missing) and runs `make test`. In the run of commit 5686bd0 on a clean clone with an empty HOME, `.ci/run` took 27 min 12 s of wall time on 8 cores, of which `make test` took 1628 s, and ended in SIGNOFF OPEN for both configurations with every planted fault caught. Its figures equal those of the run of commit 46f6b9f (27 min 40 s) behind the results above, row for row. Commit fb924e3, before the bias terms, took 25 min 12 s. Commit cafb9a2 pinned to two cores (`taskset -c 0,1`) took 80 min 46 s, of which `make test` took 4842 s, and the two-core time has not been measured since. The model bench and its planted fault take about half of its processor time, because each fits the model from four transistor runs at all five corners.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `pa_driver`, `pa_interstage`, `stack_core`, `pa_bias`, `pa_guard`, `pa_output_match`, `coil`, and the wiring `pa_top` |
| `layout/` | the core's drawing script, the script that adds the drawn isolboxes to Magic's netlist, the CDL writer for the kit's LVS and the picture script |
| `benches/` | ngspice decks, one a bench (`high`, `low`, `gain`, `stability`, `startup`, `powerup`, `coil`, `core`, the operating-point benches `core_op`, `bias_op`, `stack_balance`, and the guard's `detuned`, `guard_rf` and `guard_loop`), the antenna shared with the studies, and the model bench's stepped block runs |
| `measure/` | post-processing of the benches' raw files into figures, and the guard's loop bench (`measure/guard.py`) |
| `model/` | the behavioural model (`pa_model.sv`), its sweep top and testbench, and the model bench's fits, report and sweep check |
| `design/` | gate-capacitor and compensation sizing (`stack_caps.py`), its typed-in operating point and its one-device decks |
| `signoff/` | the locked limits, the project's two configurations and the pending list |
| `study/` | the corner-crossing, ruggedness, gain-split and sweep-check studies, run by make and never by CI |
| `doc/` | datasheet, stack design note, model note and sweeps, design review table, studies, design failures, and the plots with their script |
| `tests/` | tests of the measurement, sizing and layout scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Design notes

- The ground port of every block is `vss`, not `gnd`. ngspice treats a node named `gnd` as global ground, even as a subcircuit port, so ground bond inductance could not be simulated under that name. The top level has two ground ports: `vss` for the driver, its termination and the bias, and `vss_pa` for the interstage, the stack and the output match.
- The range pin switches five of the driver's seven units (their bias is grounded in the low range) instead of scaling the mirror current. The current density of the units stays the same in both ranges, so the step holds at full drive, and the driver and its bias have a port for it (`vb_drv_sw`).
- The benches place 1 nH of bond wire in series with `vbat` and `vbat_pa`. The exposed pad's ten down-bonds are split: six (0.167 nH) for `vss_pa`, which carries the return current of the stack and the output match, and four (0.25 nH) for `vss`. Both land on the paddle, which reaches the board through 20 pH. The split takes the reverse gain at 2.45 GHz from -34 to -57 dB at tt, so the output needs no damping resistor across its choke. The paddle's return is common to both grounds and the board must hold it: at 25 pH the least K fell to 1.16 at x_ss_cold_3v6 in a sweep made before the bias terms (design failures).
- The interstage's feed coil runs from VBAT through 62 ohm and 21.6 pF. `vbat` is bonded to the board while `vss_pa` bounces with the load current, and through the earlier 16 ohm and 5.4 pF that bounce reached g1 and made the output reflect gain.
- The bias takes a term from the driver's and M1's replicas that rises with the cell above about 2.3 V and falls with temperature (`xrv` from VBAT less a share of the reference in `xmk`). The units and M1 copy their replicas with more current as their drains rise with the cell, and M1 loses gm per unit current when hot, so without it the gain rose 2.6 dB from 2.7 to 3.6 V and fell 1.7 dB from -20 to 85 C.
- M2's isolbox n-region sits at VBAT and M3's is fed from its own drain through 10 kohm. Tied straight to the drains, the p-well capacitances across the common-gate devices gave the output a negative resistance.
- A diode-connected HV nMOS from d3 to g3 (the crest device) lifts M3's gate at the drain's crest, so d2 follows and M3 does not take the excess swing when slow and cold. It is off at idle and at the trough, where C3 holds g3, so C3 can be large enough for the output and efficiency at 2.7 V and 85 C.
- A quarter of C2 returns to VBAT rather than ground. At 2.45 GHz both are ground, and at power-up it lifts M2's gate with the cell while M3's gate follows the cell through C3.
- The guard's sensors are pMOS in their own n-wells. Each sees 0.28 of its stage's drain-source voltage between source and gate, from compensated dividers on d3, d2 and d1 (0.22 on the cascode's drain), so every sensor terminal stays under 3.3 V with d3 near 12 V. Their crest currents are summed on `sns`, copied onto the filter node and compared there with a threshold current from a replica sensor in the bias block. The steering device takes at most `glim`'s three reference units from the driver's replica, so vb_drv never falls far enough to stress the mirror's pMOS, and pbias and vg1 are untouched.
- The fast limit is two series diodes of 100 um from d3 to g3 and of 60 um from d2 to g2, with a 2 um crest device on M2. They conduct only above the normal swing at 50 ohm and lift the upper gates within a cycle when the load is detuned.
- The core is signed off with Magic's extraction plus the drawn isolboxes, which `layout/add_isolboxes.py` reads back from the GDS, because Magic and netgen know no isolbox. Signoff's own LVS cannot read the isolbox in the schematic, so that item stays open with a `tool:` reason, and `make lvs-kit` runs the kit's KLayout LVS, which matches every device and fails only on the isolboxes' n-region terminals.
