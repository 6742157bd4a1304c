# Datasheet: 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

The IP is the power amplifier of a 2.45 GHz radio for a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. Three HV nMOS devices are stacked so that no device sees more than its 3.3 V rating while the output swings over most of the cell's voltage. A static range pin lowers the output by about 9 dB. Nothing is trimmed, and the IP contains no logic.

## Block diagram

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

A common-source driver of seven units under one HV cascode takes the input from 50 ohm. A feed coil and a series MIM hand its output to the stack's gate. M2 and M3 sit in the kit's isolbox with their bulks at their sources, their gates are held by series MIM capacitors (C2 to ground with a quarter of it to VBAT, C3 to VBAT), a diode-connected HV nMOS from the drain to M3's gate lifts that gate at the drain's crest, and a resistor ladder from VBAT to a VGS replica sets M2's gate DC. The choke to VBAT_PA is also the shunt inductor of the L match to 50 ohm. A constant-gm reference biases the driver and M1, and the range pin switches five of the driver's seven units.

The stack core is drawn (`layout/stack_core.py`):

![Drawn stack core](layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | RF input, terminated to vss by about 50 ohm |
| rfout | output | RF output into 50 ohm, AC-coupled by the match's series MIM |
| vbat | supply | cell voltage for the driver, bias and stack gates, through its own bond wire |
| vbat_pa | supply | cell voltage for the stack through the output choke, its own bond wire |
| range | input | high range when at the radio's 1.2 V logic high, low range when low or open (550 kohm pull-down) |
| vss | ground | exposed pad with ten down-bonds (0.1 nH is assumed) |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Cell voltage (vbat, vbat_pa) | 2.7 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Input frequency | | 2.45 | | GHz |
| Range pin high level | 1.08 | 1.2 | 3.3 | V |
| Available input power, specified operation | | 0 | | dBm |
| Ground bond inductance | | | 0.1 | nH |

## Sources of the figures

Every figure below names its source and its run:

- **Extracted**: transistor simulation of the whole amplifier with the drawn stack core as extracted (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics. Run A is `signoff run signoff/pa.toml` of 2026-12-22 at commit 6f3b558 (`build/signoff/pa`). Run B is `signoff run signoff/stack_core.toml` of 2026-12-22 at the same commit. The commit after it changes only how `make crossings` runs its benches.
- **Model**: the behavioural model (`model/pa_model.sv`), fitted in the same run A at each corner from stepped block runs on the extracted core.
- **Schematic**: no figure here is from the schematic core alone.

The corners are the kit's process corners at the cell's extremes: tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C), ss_hot (2.7 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C), with the range pin at 1.2 V (1.08 V at ss_cold). Supply current is taken at 3.3 V and 27 C, and stress and balance at 3.6 V.

## Electrical characteristics

High range at 2.45 GHz and 0 dBm available drive unless stated. Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power, high range | at least 9 | 13.38 | 11.83 | 9.74 | 14.51 | 13.25 | dBm |
| Output power, low range | at least 0 | 6.07 | 3.84 | 0.28 | 9.39 | 6.11 | dBm |
| High less low range at 0 dBm | 6 to 12 | 7.31 | 8.00 | 9.45 | **5.13** | 7.14 | dB |
| Small-signal gain at -20 dBm, high range | | 14.65 | 11.57 | 10.20 | 18.04 | 16.05 | dB |
| Small-signal gain at -20 dBm, low range | | 3.13 | -0.17 | -1.22 | 6.55 | 4.80 | dB |
| Gain step at -20 dBm | 8 to 14 | 11.52 | 11.74 | 11.42 | 11.50 | 11.26 | dB |
| Stack drain efficiency | at least 25 | 32.8 | 34.1 | 25.4 | 33.1 | 28.5 | % |
| Supply current at 3.3 V, 27 C | at most 25 | 23.5 | 22.7 | 22.7 | 24.1 | 24.1 | mA |
| Driver current, high range (idle) | | 2.34 | 1.60 | 2.23 | 2.50 | 3.37 | mA |
| Driver current, low range (idle) | | 0.68 | 0.47 | 0.65 | 0.73 | 0.98 | mA |
| \|S11\| at 2.45 GHz | | -19.1 | -19.6 | -20.0 | -16.2 | -17.4 | dB |
| \|S21\| at 2.45 GHz | | 14.2 | 11.0 | 9.8 | 17.4 | 15.5 | dB |
| \|S22\| at 2.45 GHz | | -4.7 | -4.1 | -4.3 | -4.8 | -5.3 | dB |
| Least Rollett K, 0.1 to 10 GHz, both ranges | above 1 | 1.40 | 1.94 | 2.43 | 1.05 | 1.38 | |
| Greatest \|delta\| | below 1 | 0.25 | 0.25 | 0.25 | 0.25 | 0.24 | |
| Bias start-up after the cell reaches 95% | at most 10 | 0.08 | 0.09 | 0.08 | 0.07 | 0.07 | us |

Figures in bold miss their limit and are listed under open items. Ten mismatch samples at tt keep the gain step between 11.36 and 11.69 dB. K is least near 2.24 GHz at every corner.

### Stress and balance at 3.6 V

Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Stack swing spread | at most 15 | 6.7 | 12.1 | 12.1 | 4.5 | 4.4 | % |
| Stack swing spread, core alone (run B) | at most 15 | 6.8 | 12.0 | 11.8 | 4.3 | 4.4 | % |
| Peak VGS, VGD or VDS, any device | below 3.3 | 3.18 | 3.17 | 3.21 | 3.16 | 3.19 | V |
| Peak drain to bulk, any device | below 12 | 5.12 | 5.10 | 5.08 | 5.16 | 5.13 | V |
| Peak stress at power-up (1 ns edge, drive present) | at most 3.3 | 3.16 | 3.14 | 3.18 | 3.19 | 3.18 | V |

Ten mismatch samples at tt and 3.6 V keep the swing spread between 6.28 and 6.98%. At power-up VBAT overshoots to about 3.9 V on its bond wire. The bias block's nodes and a quarter of C2 are returned to VBAT so that they step up with it. The worst device is then a pMOS of the bias block (xmpa5) at tt, ff_cold and ff_hot and the driver's cascode at ss_cold and ss_hot.

### Model

Model, fitted and run in run A at each corner. The agreement is with the transistor run of the same bench.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power at 0 dBm, model | at least 9 | 13.24 | 11.77 | 9.82 | 14.43 | 13.14 | dBm |
| Model less transistors at 0 dBm | within 1 | -0.14 | -0.06 | +0.08 | -0.08 | -0.10 | dB |
| Small-signal gain (-30 dBm), high range | | 15.2 | 11.8 | 10.3 | 18.8 | 16.6 | dB |
| Input 1 dB compression, high range | | -1.2 | 1.1 | 0.6 | -4.5 | -3.7 | dBm |
| Output at 1 dB compression, high range | | 13.0 | 11.9 | 9.9 | 13.2 | 11.9 | dBm |
| Output at +6 dBm, high range | | 13.76 | 12.00 | 10.09 | 15.19 | 13.86 | dBm |
| Output at +6 dBm, low range | | 11.86 | 10.66 | 8.03 | 12.95 | 11.58 | dBm |
| AM-PM up to 1 dB compression | aim 5 | 31.0 | 43.9 | 38.1 | 18.4 | 20.1 | deg |

The low range does not compress by 1 dB below +6 dBm, because its gain first rises with drive. The model's sweeps are tabled in the model sweeps note. Its curve departs from the transistors' most between -15 and -3 dBm, where the stages' polynomials cannot follow the driver's gain expansion (the sweep study's high bench at tt, `make sweep-check` of 2026-12-22 at commit 38a4485, against the model's tt sweep from `make sweeps` at the same commit, which equals run A's):

| Available input (dBm) | -20 | -10 | -5 | -2 | 0 | 2 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|
| Transistors, extracted (dBm) | -5.33 | 8.15 | 12.10 | 13.03 | 13.38 | 13.64 | 13.84 | 14.01 |
| Model (dBm) | -4.62 | 6.56 | 11.41 | 12.78 | 13.24 | 13.56 | 13.72 | 13.76 |

![Output power, gain and efficiency against input power (model, run A)](plot_power.png)

![AM-PM against input power (model, run A)](plot_ampm.png)

![S-parameters and K against frequency, high range (extracted, run A)](plot_sparams.png)

## Gate capacitors and stage rotation

Hand calculation by `design/stack_caps.py` (`make caps`) at the first cut's operating point (tt, 3.3 V, 27 C, high range at 0 dBm, load 118 ohm), beside the drawn values:

| Device | Gate | Low-frequency rule (fF) | Published rule at 2.45 GHz (fF) | Solved for this stack (fF) | Chosen (fF) |
|---|---|---|---|---|---|
| M1 | driven | | | | |
| M2 | C2 | 4510 | 4541 | no root | 4500 |
| M3 | C3 | 391 | 394 | 558 | 467 |

| Device | Equation (19) (fF) | Stagewise (18) (fF) | P-well (fF) | Drain junction (fF) | External needed (fF) | In circuit (fF) |
|---|---|---|---|---|---|---|
| M2 | 688 | 673 | 438 | 57 | 178 | 0 |
| M3 | 1095 | 1249 | 438 | 57 | 754 | 0 |

The rules follow the frequency-dependent design of stacked-MOS PAs, section III for the gate capacitors and section IV for the drain-source compensation. The low-frequency rule ignores the devices' gate capacitance at 2.45 GHz, and the published rule assumes each bulk at its source and no transconductance delay. The rule as solved for this stack uses a nodal model of one isolated device. At this operating point it has no root for C2, because M2's gm is too low to present 1/Ropt to M1 at 2.45 GHz. No external drain-source capacitor is fitted, because every added MIM turned the stage further back in simulation (the HV device's transconductance lags about 25 degrees at 2.45 GHz). The stack design note gives the derivation.

Simulated on the drawn core (extracted, run A):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Rotation of M1's swing | -37.2 | -35.4 | -42.0 | -34.8 | -39.9 | deg |
| Rotation of M2's swing | -20.5 | -21.5 | -31.1 | -17.2 | -20.6 | deg |
| Rotation of M3's swing | 16.2 | 15.7 | 27.5 | 13.9 | 22.4 | deg |
| Rotation across the stack (aim 30) | 41.4 | 41.2 | 45.7 | 38.1 | 38.2 | deg |
| Swing spread, 0 dBm at the corner's own supply | 11.1 | 28.6 | 21.0 | 4.5 | 4.4 | % |
| M3's small-signal swing against the mean | -26.7 | -52.3 | -61.2 | -1.3 | -12.8 | % |

![Stage rotation (extracted, run A)](plot_rotation.png)

The stage rotations miss the 10 degree aim at every corner.

## Range pin

The pin drives the bias mirror's nMOS legs through two inverters, so the radio's 1.2 V logic switches it directly. It trips between 0.56 and 0.70 V over corners (run of commit a6a36b9; the pin's inverters are in the bias block, which has not changed since). In the low range the bias of five of the seven driver units is grounded, so the driver current falls to 2/7 (0.291 to 0.292 over corners, extracted, run A) while the units keep their current density. The small-signal step is 11.3 to 11.7 dB.

An open pin is held low by its 550 kohm pull-down and selects the low range. A bench copy with the pin left on its pad capacitance alone draws exactly the low range's driver current to the printed precision (ratio 1.000) at every corner (row `range_open`, extracted, run A). An unknown level on the pin is not modelled: the model's outputs are then NaN.

## Power-up and ruggedness

Power-up is simulated with the cell connected through its bond wires by a 1 ns edge at 3.6 V, with 0 dBm of drive present. The peak stress is 3.14 to 3.19 V over the corners (run A), under the 3.3 V rating. The reference starts within 0.1 us of the cell.

Ruggedness at 3.6 V (`make rugged`, run of 2026-12-22 on a clean clone of commit 38a4485, extracted core): the greatest peak VGS, VGD or VDS of any device.

| Case | tt | ff_cold | ff_hot |
|---|---|---|---|
| 50 ohm, +3 dBm | 3.45 V | 3.95 V | 3.47 V |
| 50 ohm, +6 dBm | 3.83 V | 4.14 V | 3.82 V |
| VSWR 3, 0 dBm, worst of eight phases | 4.92 V | 5.02 V | 4.45 V |
| VSWR 3, +3 dBm, worst of four phases | 5.04 V | 5.14 V | 4.52 V |

The worst device under a detuned antenna is M3. Its VDS stays under the isolated device's 5.2 V minimum BVDSS, by 0.06 V at ff_cold with 3 dB of overdrive, but far over the 3.3 V rating. The IP must not be operated into a VSWR of 3 at 3.6 V without a protection outside it. The crossings of the corner ranges are recorded in the studies note.

## Open items

Every row below stands in `signoff/pending` with its best figure.

| Item | Limit | Best figure | Where |
|---|---|---|---|
| High less low range at 0 dBm | 6 to 12 dB | 5.13 dB | ff_cold, extracted |
| Stack drain efficiency, crossing | at least 25% | 22.6% | ss, 2.7 V, 85 C, best-case passives, extracted (studies) |
| Peak VGS, VGD or VDS at 3.6 V, crossings | below 3.3 V | 3.44 V, driver's cascode | ss with best-case passives, extracted (studies) |
| Peak stress into a VSWR of 3 at 3.6 V | 3.3 V rating | 5.02 V at 0 dBm, 5.14 V at +3 dBm, M3 | ff_cold, extracted (studies) |
| LVS of the core in signoff | match | signoff's reader refuses the isolbox | the kit's LVS matches every device but the isolboxes' n-region terminals |

The stretch aims of 10 degrees a stage and 30 degrees across the stack, and of 5 degrees of AM-PM, are missed at every corner.
