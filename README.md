# 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

A power amplifier for the 2.45 GHz radio of a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V, 3.3 V typical) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. A static range pin drops the output by about 9 dB. Nothing is trimmed.

A common-source driver with an HV cascode takes the input from 50 ohm. A coil from VBAT and a series MIM hand its output to a stack of three HV nMOS devices, whose upper gates are held by series MIM capacitors. The core takes its supply from VBAT through an RC in the interstage. The upper two devices sit in the kit's isolbox with their bulks at their sources, and a ladder from VBAT to a VGS replica sets the middle gate. An L match with the choke as its shunt inductor drives 50 ohm. A constant-gm reference biases the driver and the bottom stack device, less a term that rises with the cell and falls with temperature, and the range pin switches five of the driver's seven units. The stack, the interstage and the output match return to a ground port of their own. A swing guard senses the drain-source swing of each stacked device and of the driver's cascode and, above its threshold, steers part of the driver replica's current away. Diode clamps in M3's and M2's gate paths limit the stack's swing within RF cycles, before the guard's loop acts.

The stack core is drawn by a klayout.db script (`layout/stack_core.py`), and every whole-amplifier bench simulates its extracted netlist at every corner.

```
 vbat ───┬──────────────┬──────────────────────────────────┐        vbat_pa
         │              │                                  │           │
 rfin ──►│ pa_driver ───┴─ pa_interstage ─► stack_core ─────┴─ pa_output_match ──► rfout
         │ 7 units +    │  coil, MIM,     │  M1 M2 M3,             choke, MIM,      50 ohm
         │ cascode      │  feed, core RC  │  C2 C3, ladder,        decoupling
         │    │ drv_out, cs               │  clamps, sensors
         │    ▼         │                 │    │ sns
         │ pa_guard ◄──────────────────────────┘
         │ cascode sensor, detector, integrator, steering
         │    │ gth gdet glim ▲ ▼ vb_drv
         │  ▲ vb_drv, vb_drv_sw, vcas     │  ▲ vg1
 range ─►│ pa_bias ─────────────────────────┘
         │ constant-gm reference, cell and temperature terms, replicas, range switch, guard threshold
 vss ────┴──────────── pa_driver, its termination, pa_bias, pa_guard
 vss_pa ────────────── pa_interstage, stack_core, pa_output_match
```

The coil model (`coil`) is the lumped inductor with its 0.2 ohm/nH metal resistance, in parallel with the loss resistance that gives the whole coil Q = 15 at 2.45 GHz. Every other device is a kit device.

![Drawn stack core](doc/layout.png)

## Results

Figures from `.ci/run` on a clean clone of commit b4e6413 of 2026-12-25 (run J; kit corners, 2.45 GHz, high range at 0 dBm available drive unless stated). Every figure of the whole amplifier is simulated with the extracted stack core (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics, which signoff's table calls "on the schematic". That run ended in SIGNOFF OPEN on the amplifier's configuration and SIGNOFF PASS on the crossings'. The core's ended in SIGNOFF FAIL with its row met, because its build without a fault stopped, so neither planted layout fault could be judged (design failures). `.ci/run` on a clean clone of 9448498 (run K), which differs from b4e6413 in the Makefile's temporary folders and a design-failures note, read every figure of run J again and ended in SIGNOFF OPEN on the amplifier's and the core's configurations and SIGNOFF PASS on the crossings'. Rows marked open are listed with their reason in `signoff/pending`. The margin is the worst figure's distance from its limit, positive when the row is met.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Output power, high range (dBm) | at least 9 | 13.32 | 11.83 | 9.79 | 14.27 | 13.19 | +0.79 (ss_hot) | met |
| Output power, low range (dBm) | at least 0 | 5.07 | 3.12 | 0.52 | 7.99 | 5.58 | +0.52 (ss_hot) | met |
| Gain step at -20 dBm (dB) | 8 to 14 | 10.66 | 10.93 | 10.51 | 10.73 | 10.33 | +2.33 (ff_hot) | met |
| High less low range at 0 dBm (dB) | 6 to 12 | 8.26 | 8.71 | 9.27 | 6.28 | 7.60 | +0.28 (ff_cold) | met |
| Low range's share of the driver current | 0.271 to 0.300 | 0.2941 | 0.2936 | 0.2937 | 0.2952 | 0.2945 | +0.0048 (ff_cold) | met |
| Efficiency, stack supply (%) | at least 25 | 33.2 | 35.7 | 26.1 | 30.7 | 27.7 | +1.1 (ss_hot) | met |
| Supply current at 3.3 V, 27 C (mA) | at most 25 | 23.0 | 21.6 | 21.6 | 24.4 | 24.4 | +0.6 (ff_cold) | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 2.02 | 2.14 | 2.13 | 1.97 | 1.95 | +0.95 (ff_hot) | met |
| Least K, paddle's return at 0 or 30 pH | above 1 | 2.01 | 2.12 | 2.12 | 1.96 | 1.94 | +0.94 (ff_hot) | met |
| Stack swing spread at 3.6 V (%) | at most 15 | 5.1 | 9.6 | 8.3 | 8.8 | 6.8 | +5.4 (ss_cold) | met |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 2.92 | 2.89 | 2.84 | 3.04 | 2.96 | +0.26 (ff_cold) | met |
| Peak drain-to-bulk at 3.6 V (V) | below 12 | 4.79 | 4.78 | 4.71 | 4.83 | 4.74 | +7.17 (ff_cold) | met |
| Bias start-up (us) | at most 10 | 0.11 | 0.08 | 0.10 | 0.10 | 0.09 | +9.89 (tt) | met |
| Peak stress at power-up, 3.6 V (V) | at most 3.3 | 3.22 | 3.18 | 3.19 | 3.23 | 3.24 | +0.06 (ff_hot) | met |
| Small-signal gain at -20 dBm, high range (dB) | 12.6 to 16.6 | 12.82 | 10.36 | 9.99 | 15.00 | 14.99 | -2.61 (ss_hot) | open |
| Output at 0 dBm, ceiling (dBm) | at most 13 | 13.32 | 11.83 | 9.79 | 14.27 | 13.19 | -1.27 (ff_cold) | open |
| Low range supply current at 3.3 V, 27 C (mA) | at most 10 | 8.12 | 7.05 | 7.05 | 9.35 | 9.35 | +0.65 (ff_cold) | met |
| Guard's steering at 50 ohm, 3.6 V (% of the replica) | at most 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 | +0.97 (ff_hot) | met |
| Peak of any device, 20 ns after a step to VSWR 3, 3.6 V (V) | at most 4.5 | 4.01 | 4.13 | 3.78 | 4.06 | 3.78 | +0.37 (ss_cold) | met |
| Guard's sensed over threshold current into VSWR 3 | at least 1 | 1.74 | 1.56 | 1.69 | 1.91 | 1.98 | +0.56 (ss_cold) | met |
| Guard loop's phase margin (deg) | at least 45 | 85 | 79 | 81 | 111 | 76 | +31 (ff_hot) | met |
| Peak stress, guard tripped, 3.6 V (V) | at most 3.3 | 2.82 | 2.88 | 2.83 | 2.92 | 2.92 | +0.38 (ff_hot) | met |
| Driver replica's current, guard tripped (uA) | at least 10 | 23.2 | 13.1 | 29.3 | 19.6 | 41.8 | +3.1 (ss_cold) | met |
| Model less transistors at 0 dBm, magnitude (dB) | within 1 | 0.06 | 0.07 | 0.11 | 0.03 | 0.08 | +0.89 (ss_hot) | met |

Over ten fixed-seed mismatch samples at ff_cold and at ff_hot the least K is 1.947 to 1.994 and the greatest |delta| 0.538 to 0.550. The stability bench sweeps both ranges at 1000 points a decade, with the package's 20 pH paddle and again at 0 and 30 pH, the range that the datasheet allows. The same bench at the five corner crossings, from the same CI run's `signoff run signoff/pa_crossings.toml`:

| Figure | Limit | x_ss_cold_bcs | x_ss_cold_3v6 | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Least Rollett K, 0.1 to 10 GHz | above 1 | 2.03 | 1.99 | 2.10 | 2.05 | 2.09 | +0.99 (x_ss_cold_3v6) | met |
| Least K, paddle's return at 0 or 30 pH | above 1 | 1.36 | 1.38 | 2.08 | 2.03 | 2.08 | +0.36 (x_ss_cold_bcs) | met |

The core takes its own supply, `vbat_core`, which the interstage takes from VBAT through 16 ohm with 10.8 pF to `vss_pa`. With C3, C2b and the ladder returned to the board-bonded `vbat` itself, K fell to 0.45 near 2.15 GHz at the slow cold crossing with best-case passives, in a dip that the earlier sweep of 40 points a decade stepped over (design failures). Against run H (commit b399f71) the change, first run in run I (commit ebf791d), raises the output at ss_hot by 0.08 dB and the efficiency by 0.3 points, and moves the other output and gain figures by at most 0.09 dB, the swing spread by at most 0.6 points, the currents by at most 0.3 mA and the peak voltages by at most 0.06 V. The guard's trip ratio at ss_cold rose from 1.35 to 1.57 and its loop margin at ff_cold from 91 to 112 degrees. The swing guard and its fast limit cost output into 50 ohm: against the CI run of 46f6b9f the high range falls 0.62 dB at ss_hot, the low range 1.51 dB and the small-signal gain 1.89 dB there, over the 0.2 dB the guard may cost; the loss is in the sensing dividers, the clamps, the resistor and the larger isolboxes, since the steering takes under 0.05% at 50 ohm. Run K took 33 min 11 s on 8 cores, over the 30 minutes that CI aims at (below).

The drawn core alone, from the same CI run's `signoff run signoff/stack_core.toml`, on its extracted netlist:

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Stack swing spread at 3.6 V, core alone (%) | at most 15 | 4.8 | 7.7 | 7.1 | 9.5 | 7.6 | +5.5 (ff_cold) | met |

The core is 12,799 um2 (signoff's area figure in the same CI run), 10,241 um2 before the guard's sensing and the fast limit were drawn. It has zero DRC errors in the kit's KLayout deck. That deck reads nothing where two lines wider than its wide-line width face each other, so `layout/wide_space.py` checks the wide-line spacing rules of Metal1 to Metal5 (M1.e, M1.f, Mn.e, Mn.f) in `make layout`, and the core meets them. Its extracted netlist with the drawn isolboxes matches the schematic (pex). Signoff's LVS stops on the isolbox in the schematic, which is listed with a `tool:` reason, and the kit's own LVS (`make lvs-kit`) matches every device but the isolboxes' n-region terminals. Seven planted faults are listed: a range-pin inversion in the bias (row `range_ratio`), the cell term's resistor returned to the cascode tap (`gain_window_high`), M3's contact ring tied to d2 in the layout (the isolbox read-back), xc2b drawn 0.2 um lower so that its lower plate faces xc2's 0.4 um away (M5.f, `layout/wide_space.py`), the interstage slip (the model's row `model_pout`), the guard's threshold divider with its lower resistor a third short (`guard_trips`), and a crest device drawn at 8 um where 2 um is meant (`core_vds_balance`). The last is no longer caught, because the fast limit's clamps absorb the slip, and stands as a listed miss in `signoff/pending`.

The corner crossings, the gain split and the ruggedness study at 3.6 V are in `doc/studies.md`. Without the guard the study's first runs at tt put M3 at 5.5 V once settled into VSWR 3 and at 7.05 V just after a load step from 50 ohm. With the guard, `make rugged` on a clean clone of 9188c52 (the circuit of run H, before the core's supply filter) holds every device under 4.5 V over the first 20 ns in every case, 4.46 V at most. 600 ns after a load step M2 is still at 3.39 V at ss_cold and 3.44 V at the slow cold crossing with best-case passives, where the loop is slowest, and +6 dBm of overdrive leaves the driver's cascode or M1 over 3.3 V at five of nine corners. These cases stand in `signoff/pending`.

The behavioural model (`model/pa_model.sv`, described in `doc/model.md`) is fitted at every corner from stepped runs of the driver and the core on the extracted netlist, in the same run. Its output at 0 dBm agrees with the transistors within 0.11 dB at every corner (row `model_agreement`, limit 1 dB), and its AM-PM up to 1 dB compression is 16 to 40 degrees against the stretch aim of 5. A planted slip in the interstage (a tenth of the series MIM) takes the model's output under 9 dBm and is caught by the row `model_pout`. The model's sweeps from -30 to +6 dBm in both ranges, from the same run, are in `doc/model_sweeps.md`, and `doc/datasheet.md` collects every figure by corner.

## Use

Build the core's layout and its extracted netlist, then run the sign-off of the three configurations and print what is still pending:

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

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45, Icarus Verilog 13, KLayout, Magic and netgen, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. CI (`.ci/run`) installs make, pytest and matplotlib (and Icarus Verilog, should it be missing) and runs `make test`. In the run of commit 9448498 on a clean clone with an empty HOME (run K), `.ci/run` took 33 min 11 s of wall time on 8 cores (`make test` 1985 s: the amplifier's spec stage 1461 s and its faults 493 s) and ended in SIGNOFF OPEN on the amplifier's and the core's configurations and SIGNOFF PASS on the crossings', with the amplifier's faults 4 of 4 and the core's layout faults 2 of 2. That is over the 30 minutes that CI aims at. Run J, on commit b4e6413, took 34 min 12 s (spec stage 1595 s, faults 424 s). Run I, on commit ebf791d, had taken 33 min 35 s (spec stage 1531 s, faults 444 s). On the same machine that evening, `.ci/run` on a clean clone of 10e2587, whose circuit and benches are run H's, took 34 min 17 s (spec stage 1467 s, faults 555 s), where run H on b399f71 had taken 27 min 19 s (spec stage 1188 s, faults 426 s) earlier the same day, so the rise is the machine's. The stability runs, with their finer sweeps, the paddle's two ends and the mismatch samples, took 200 s of the 11,700 s that the spec stage's runs took in all. Run F, on commit 62c6f78, had taken 31 min 40 s (spec stage 1387 s, faults 489 s). Between runs F and H both configurations took ngspice's KLU solver, which reads the same figures in 0.6 to 0.95 of the time on the benches compared, the decks into the detuned antenna keep Sparse, and the power-up bench keeps only the MOS terminals instead of 0.67 GB of every node a corner. Earlier, the amplifier's RF decks took a 3 ps maximum step instead of 2 ps, which takes about 0.7 of the time, and the core's configuration runs beside the amplifier's. No bench was shortened, and the load-step bench grew from 40 to 75 ns. The model bench and its planted fault still take about 40% of the processor time, because each fits the model from four transistor runs at all five corners. Commit cafb9a2 pinned to two cores (`taskset -c 0,1`) took 80 min 46 s, and the two-core time has not been measured since.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `pa_driver`, `pa_interstage`, `stack_core`, `pa_bias`, `pa_guard`, `pa_output_match`, `coil`, and the wiring `pa_top` |
| `layout/` | the core's drawing script, the wide-line spacing check that stands in for the kit's deck, the script that adds the drawn isolboxes to Magic's netlist, the CDL writer for the kit's LVS and the picture script |
| `benches/` | ngspice decks, one a bench (`high`, `low`, `gain`, `stability`, `startup`, `powerup`, `coil`, `core`, the operating-point benches `core_op`, `bias_op`, `stack_balance`, and the guard's `detuned`, `guard_rf` and `guard_loop`), the antenna shared with the studies, and the model bench's stepped block runs |
| `measure/` | post-processing of the benches' raw files into figures, and the guard's loop bench (`measure/guard.py`) |
| `model/` | the behavioural model (`pa_model.sv`), its sweep top and testbench, and the model bench's fits, report and sweep check |
| `design/` | gate-capacitor and compensation sizing (`stack_caps.py`), its typed-in operating point and its one-device decks |
| `signoff/` | the locked limits, the project's three configurations (the amplifier, the drawn core, and the amplifier's stability at the corner crossings), the cells and crossing corners that they share, and the pending list |
| `study/` | the corner-crossing, ruggedness, gain-split and sweep-check studies, run by make and never by CI |
| `doc/` | datasheet, stack design note, model note and sweeps, design review table, studies, design failures, and the plots with their script |
| `tests/` | tests of the measurement, sizing and layout scripts, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |

## Design notes

- The ground port of every block is `vss`, not `gnd`. ngspice treats a node named `gnd` as global ground, even as a subcircuit port, so ground bond inductance could not be simulated under that name. The top level has two ground ports: `vss` for the driver, its termination and the bias, and `vss_pa` for the interstage, the stack and the output match.
- The range pin switches five of the driver's seven units (their bias is grounded in the low range) instead of scaling the mirror current. The current density of the units stays the same in both ranges, so the step holds at full drive, and the driver and its bias have a port for it (`vb_drv_sw`).
- The benches place 1 nH of bond wire in series with `vbat` and `vbat_pa`. The exposed pad's ten down-bonds are split: six (0.167 nH) for `vss_pa`, which carries the return current of the stack and the output match, and four (0.25 nH) for `vss`. Both land on the paddle, which reaches the board through 20 pH. The split takes the reverse gain at 2.45 GHz from -34 to -57 dB at tt, so the output needs no damping resistor across its choke. The paddle's return is common to both grounds, and the board must hold it between 0 and 30 pH, at whose ends the stability bench reads K too.
- The interstage's feed coil runs from VBAT through 62 ohm and 21.6 pF. `vbat` is bonded to the board while `vss_pa` bounces with the load current, and through the earlier 16 ohm and 5.4 pF that bounce reached g1 and made the output reflect gain.
- The core's own supply (`vbat_core`) comes from VBAT through 16 ohm with 10.8 pF to `vss_pa`, in the interstage. C3, C2b, the ladder and M2's n-region take their AC ground from it, and on `vbat` itself the ground bounce reached g3 and g2 and took K under 1 near 2.15 GHz, where the high range's gain peaks.
- The bias takes a term from the driver's and M1's replicas that rises with the cell above about 2.3 V and falls with temperature (`xrv` from VBAT less a share of the reference in `xmk`). The units and M1 copy their replicas with more current as their drains rise with the cell, and M1 loses gm per unit current when hot, so without it the gain rose 2.6 dB from 2.7 to 3.6 V and fell 1.7 dB from -20 to 85 C.
- M2's isolbox n-region sits at VBAT and M3's is fed from its own drain through 10 kohm. Tied straight to the drains, the p-well capacitances across the common-gate devices gave the output a negative resistance.
- A diode-connected HV nMOS from d3 to g3 (the crest device) lifts M3's gate at the drain's crest, so d2 follows and M3 does not take the excess swing when slow and cold. It is off at idle and at the trough, where C3 holds g3, so C3 can be large enough for the output and efficiency at 2.7 V and 85 C.
- A quarter of C2 returns to VBAT rather than ground. At 2.45 GHz both are ground, and at power-up it lifts M2's gate with the cell while M3's gate follows the cell through C3.
- The guard's sensors are pMOS in their own n-wells. Each sees 0.28 of its stage's drain-source voltage between source and gate, from compensated dividers on d3, d2 and d1 (0.22 on the cascode's drain), so every sensor terminal stays under 3.3 V with d3 near 12 V. Their drains meet on `sns`, which a common-gate nMOS holds near 0.1 V so that no sensor conducts backwards on its troughs. The threshold currents come from replica sensors in the bias block held at a quarter of the cell, so the threshold shares the sensors' threshold voltage. The excess over the threshold charges the integrator node `det`, and an nMOS steering device then takes at most `glim`'s three and a half reference units from the driver's replica, so vb_drv never falls far enough to stress the mirror's pMOS. pbias and vg1 do not reach the guard.
- The fast limit is two series diodes of 160 um from d3 to g3 and of 60 um from d2 to g2, with a 3 um crest device on M2. They conduct only above the normal swing at 50 ohm and lift the upper gates within a cycle when the load is detuned. 20 ohm in series with C3 lets them move g3 without first charging C3 and keeps the stack stable near 5 GHz.
- The core is signed off with Magic's extraction plus the drawn isolboxes, which `layout/add_isolboxes.py` reads back from the GDS, because Magic and netgen know no isolbox. Signoff's own LVS cannot read the isolbox in the schematic, so that item stays open with a `tool:` reason, and `make lvs-kit` runs the kit's KLayout LVS, which matches every device and fails only on the isolboxes' n-region terminals.
