# 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

A power amplifier for the 2.45 GHz radio of a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V, 3.3 V typical) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. A static range pin drops the output by about 9 dB. Nothing is trimmed.

A common-source driver with an HV cascode takes the input from 50 ohm. A coil from VBAT and a series MIM hand its output to a stack of three HV nMOS devices, whose upper gates are held by series MIM capacitors sized by the frequency-dependent rule with the body terms of substrate-tied bulks. An L match with the choke as its shunt inductor drives 50 ohm. A constant-gm reference biases the driver and the bottom stack device, and the range pin switches five of the driver's seven units.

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

The coil model (`coil`) is the lumped inductor with its 0.2 ohm/nH metal resistance, in parallel with the loss resistance that sets Q = 15 at 2.45 GHz. Every other device is a kit device.

## Results

Figures from the schematic, in the sign-off run `signoff run signoff/pa.toml` of 2026-12-21 (kit corners, 2.45 GHz, high range at 0 dBm available drive unless stated). No layout is drawn yet, so nothing here is extracted. Rows marked open are listed with their reason in `signoff/pending`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Output power, high range (dBm) | at least 9 | 11.29 | 7.95 | 5.06 | 13.70 | 11.77 | open at ss |
| Output power, low range (dBm) | at least 0 | 1.38 | -1.69 | -2.53 | 4.02 | 3.10 | open at ss |
| Gain step at -20 dBm (dB) | 8 to 14 | 11.08 | 11.08 | 10.74 | 11.11 | 10.99 | met |
| High less low range at 0 dBm (dB) | 6 to 12 | 9.91 | 9.64 | 7.60 | 9.68 | 8.67 | met |
| Efficiency, stack supply (%) | at least 25 | 26.8 | 21.1 | 14.1 | 33.1 | 26.2 | open at ss |
| Supply current at 3.3 V, 27 C (mA) | at most 25 | 19.8 | 18.1 | 18.1 | 21.3 | 21.3 | met |
| Least Rollett K, 0.1 to 10 GHz | above 1 | 2.82 | 3.68 | 4.18 | 2.28 | 2.61 | met |
| Greatest \|delta\| | below 1 | 0.21 | 0.21 | 0.21 | 0.20 | 0.20 | met |
| Stack swing spread at 3.6 V (%) | at most 15 | 10.6 | 15.9 | 5.5 | 8.9 | 5.3 | open at ss_cold |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 2.98 | 2.97 | 3.00 | 3.01 | 3.00 | met |
| Peak drain-to-bulk at 3.6 V (V) | below 12 | 5.81 | 5.68 | 5.17 | 6.44 | 5.84 | met |
| Bias start-up (us) | at most 10 | 0 | 0.10 | 0.01 | 0 | 0 | met |
| Phase rotation, worst stage (deg) | aim 10 | 50.0 | 53.4 | 67.3 | 42.3 | 50.6 | missed (stretch) |

Ten mismatch samples at tt and 3.6 V keep the gain step between 10.9 and 11.1 dB and the swing spread under 10.8%. The behavioural model and its agreement row are not built yet.

## Use

Run the sign-off (all benches at all five corners) and print what is still pending:

    make signoff

Run the measurement and sizing tests, then the sign-off:

    make test

One bench at one corner while working, and the gate-capacitor table:

    make sim BENCH=high CORNER=tt
    make caps

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is listed in `signoff/pending`. CI (`.ci/run`) installs pytest and runs `make test`. In the runs of 2026-12-21 on a clean clone, `make test` took 3 min 14 s of wall time with 8 cores and 10 min 26 s with 2 (the same run pinned with `taskset -c 0,1`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file: `pa_driver`, `pa_interstage`, `stack_core`, `pa_bias`, `pa_output_match`, `coil`, and the wiring `pa_top` |
| `benches/` | ngspice decks, one a bench (`high`, `low`, `gain`, `stability`, `startup`, and the operating-point benches `core_op`, `bias_op`, `stack_balance`) |
| `measure/` | post-processing of the benches' raw files into figures |
| `design/` | gate-capacitor sizing (`stack_caps.py`) and its typed-in operating point |
| `signoff/` | the locked limits, the project's configuration and the pending list |
| `doc/` | design review table and the log of design failures |
| `tests/` | tests of the measurement and sizing code, with their inputs in `tests/cases/` |

## Departures from the plan

- The ground port of every block is `vss`, not `gnd`. ngspice treats a node named `gnd` as global ground, even as a subcircuit port, so ground bond inductance could not be simulated under that name.
- The range pin switches five of the driver's seven units (their bias is grounded in the low range) instead of scaling the mirror current. The current density of the units stays the same in both ranges, so the step holds at full drive, and the driver and its bias gain a port (`vb_drv_sw`).
- The benches place 1 nH of bond wire in series with `vbat` and `vbat_pa` and 0.1 nH (an exposed pad with ten down-bonds) in series with `vss`. With 0.25 nH of ground inductance K falls below 1 near 2.3 GHz.
