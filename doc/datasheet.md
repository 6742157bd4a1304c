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

A common-source driver of seven units under one HV cascode takes the input from 50 ohm. A feed coil and a series MIM hand its output to the stack's gate. M2 and M3 sit in the kit's isolbox with their bulks at their sources, their gates are held by series MIM capacitors (C2 to ground, C3 to VBAT), and a resistor ladder from VBAT to a VGS replica sets M2's gate DC. The choke to VBAT_PA is also the shunt inductor of the L match to 50 ohm. A constant-gm reference biases the driver and M1, and the range pin switches five of the driver's seven units.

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

- **Extracted**: transistor simulation of the whole amplifier with the drawn stack core as extracted (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics. Run A is `signoff run signoff/pa.toml` of 2026-12-22 at commit a6a36b9 (`build/signoff/pa`). Run B is `signoff run signoff/stack_core.toml` of 2026-12-22 at the same commit. Later commits change only how the model bench runs its decks (side by side, the low range in a deck of its own with a 1 Tohm node shunt), which leaves the model's figures unchanged to four digits at tt.
- **Model**: the behavioural model (`model/pa_model.sv`), fitted in the same run A at each corner from stepped block runs on the extracted core.
- **Schematic**: no figure here is from the schematic core alone.

The corners are the kit's process corners at the cell's extremes: tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C), ss_hot (2.7 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C), with the range pin at 1.2 V (1.08 V at ss_cold). Supply current is taken at 3.3 V and 27 C, and stress and balance at 3.6 V.

## Electrical characteristics

High range at 2.45 GHz and 0 dBm available drive unless stated. Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power, high range | at least 9 | 13.12 | 11.49 | 9.44 | 14.35 | 13.00 | dBm |
| Output power, low range | at least 0 | 5.75 | 3.55 | 0.08 | 8.95 | 5.73 | dBm |
| High less low range at 0 dBm | 6 to 12 | 7.37 | 7.94 | 9.36 | **5.39** | 7.26 | dB |
| Small-signal gain at -20 dBm, high range | | 14.53 | 11.48 | 10.10 | 17.86 | 15.88 | dB |
| Small-signal gain at -20 dBm, low range | | 3.02 | -0.26 | -1.32 | 6.39 | 4.64 | dB |
| Gain step at -20 dBm | 8 to 14 | 11.51 | 11.74 | 11.41 | 11.47 | 11.24 | dB |
| Stack drain efficiency | at least 25 | 31.7 | 32.2 | **24.0** | 32.8 | 27.5 | % |
| Supply current at 3.3 V, 27 C | at most 25 | 23.0 | 22.3 | 22.3 | 23.7 | 23.7 | mA |
| Driver current, high range (idle) | | 2.34 | 1.60 | 2.23 | 2.50 | 3.37 | mA |
| Driver current, low range (idle) | | 0.68 | 0.47 | 0.65 | 0.73 | 0.98 | mA |
| \|S11\| at 2.45 GHz | | -19.0 | -19.5 | -19.9 | -16.2 | -17.3 | dB |
| \|S21\| at 2.45 GHz | | 14.0 | 10.9 | 9.7 | 17.2 | 15.3 | dB |
| \|S22\| at 2.45 GHz | | -4.8 | -4.3 | -4.4 | -4.9 | -5.4 | dB |
| Least Rollett K, 0.1 to 10 GHz, both ranges | above 1 | 1.49 | 2.03 | 2.55 | 1.12 | 1.48 | |
| Greatest \|delta\| | below 1 | 0.24 | 0.25 | 0.25 | 0.24 | 0.24 | |
| Bias start-up after the cell reaches 95% | at most 10 | 0.08 | 0.09 | 0.08 | 0.07 | 0.07 | us |

Figures in bold miss their limit and are listed under open items. Ten mismatch samples at tt keep the gain step between 11.37 and 11.64 dB. K is least near 2.24 GHz at every corner.

### Stress and balance at 3.6 V

Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Stack swing spread | at most 15 | 13.9 | **20.7** | 13.4 | 12.6 | 10.0 | % |
| Stack swing spread, core alone (run B) | at most 15 | 13.5 | **20.3** | 12.9 | 12.1 | 9.4 | % |
| Peak VGS, VGD or VDS, any device | below 3.3 | 3.14 | 3.14 | 3.18 | 3.12 | 3.15 | V |
| Peak drain to bulk, any device | below 12 | 5.10 | 5.08 | 5.06 | 5.13 | 5.10 | V |
| Peak stress at power-up (1 ns edge, drive present) | at most 3.3 | 3.16 | 3.15 | 3.18 | 3.20 | 3.23 | V |

Ten mismatch samples at tt and 3.6 V keep the swing spread between 13.79 and 14.18%. At power-up VBAT overshoots to about 4.0 V on its bond wire. The bias block's nodes are bootstrapped to VBAT so that they step up with it, and the worst device is then in the stack.

### Model

Model, fitted and run in run A at each corner. The agreement is with the transistor run of the same bench.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power at 0 dBm, model | at least 9 | 12.95 | 11.38 | 9.48 | 14.29 | 12.88 | dBm |
| Model less transistors at 0 dBm | within 1 | -0.18 | -0.11 | +0.03 | -0.06 | -0.11 | dB |
| Small-signal gain (-30 dBm), high range | | 15.0 | 11.7 | 10.2 | 18.5 | 16.3 | dB |
| Input 1 dB compression, high range | | -1.4 | 0.8 | 0.3 | -4.6 | -4.1 | dBm |
| Output at 1 dB compression, high range | | 12.6 | 11.5 | 9.5 | 12.8 | 11.2 | dBm |
| Output at +6 dBm, high range | | 13.58 | 11.66 | 9.78 | 15.05 | 13.68 | dBm |
| Output at +6 dBm, low range | | 11.37 | 10.10 | 7.55 | 12.58 | 11.11 | dBm |
| AM-PM up to 1 dB compression | aim 5 | 32.6 | 43.9 | 37.5 | 22.2 | 22.1 | deg |

The low range does not compress by 1 dB below +6 dBm, because its gain first rises with drive. The model's sweeps are tabled in the model sweeps note. Its curve departs from the transistors' most between -15 and -3 dBm, where the stages' polynomials cannot follow the driver's gain expansion (the sweep study's high bench at tt, run of 2026-12-22 at commit a6a36b9, against the model's tt sweep of run A):

| Available input (dBm) | -20 | -10 | -5 | -2 | 0 | 2 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|
| Transistors, extracted (dBm) | -5.45 | 7.77 | 11.79 | 12.77 | 13.12 | 13.38 | 13.58 | 13.74 |
| Model (dBm) | -4.77 | 6.39 | 10.98 | 12.39 | 12.95 | 13.34 | 13.52 | 13.58 |

![Output power, gain and efficiency against input power (model, run A)](plot_power.png)

![AM-PM against input power (model, run A)](plot_ampm.png)

![S-parameters and K against frequency, high range (extracted, run A)](plot_sparams.png)

## Gate capacitors and stage rotation

Hand calculation by `design/stack_caps.py` (`make caps`) at the first cut's operating point (tt, 3.3 V, 27 C, high range at 0 dBm, load 118 ohm), beside the drawn values:

| Device | Gate | Low-frequency rule (fF) | Published rule at 2.45 GHz (fF) | Solved for this stack (fF) | Chosen (fF) |
|---|---|---|---|---|---|
| M1 | driven | | | | |
| M2 | C2 | 4510 | 4541 | no root | 4500 |
| M3 | C3 | 391 | 394 | 558 | 410 |

| Device | Equation (19) (fF) | Stagewise (18) (fF) | P-well (fF) | Drain junction (fF) | External needed (fF) | In circuit (fF) |
|---|---|---|---|---|---|---|
| M2 | 688 | 673 | 438 | 57 | 178 | 0 |
| M3 | 1095 | 1249 | 438 | 57 | 754 | 0 |

The rules follow the frequency-dependent design of stacked-MOS PAs, section III for the gate capacitors and section IV for the drain-source compensation. The low-frequency rule ignores the devices' gate capacitance at 2.45 GHz, and the published rule assumes each bulk at its source and no transconductance delay. The rule as solved for this stack uses a nodal model of one isolated device. At this operating point it has no root for C2, because M2's gm is too low to present 1/Ropt to M1 at 2.45 GHz. No external drain-source capacitor is fitted, because every added MIM turned the stage further back in simulation (the HV device's transconductance lags about 25 degrees at 2.45 GHz). The stack design note gives the derivation.

Simulated on the drawn core (extracted, run A):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Rotation of M1's swing | -37.5 | -36.2 | -42.9 | -34.5 | -40.3 | deg |
| Rotation of M2's swing | -20.1 | -22.2 | -31.0 | -15.5 | -20.0 | deg |
| Rotation of M3's swing | 20.9 | 20.3 | 31.9 | 17.5 | 27.9 | deg |
| Rotation across the stack (aim 30) | 36.7 | 38.0 | 42.0 | 32.4 | 32.4 | deg |
| Swing spread, 0 dBm at the corner's own supply | 15.6 | 26.6 | 14.5 | 12.6 | 10.0 | % |
| M3's small-signal swing against the mean | -38.7 | -62.1 | -67.1 | -14.2 | -24.1 | % |

![Stage rotation (extracted, run A)](plot_rotation.png)

The stage rotations miss the 10 degree aim at every corner.

## Range pin

The pin drives the bias mirror's nMOS legs through two inverters, so the radio's 1.2 V logic switches it directly. It trips between 0.56 and 0.70 V over corners (extracted, run A). In the low range the bias of five of the seven driver units is grounded, so the driver current falls to 2/7 (0.291 to 0.292 over corners, extracted, run A) while the units keep their current density. The small-signal step is 11.2 to 11.7 dB.

An open pin is held low by its 550 kohm pull-down and selects the low range. A bench copy with the pin left on its pad capacitance alone draws exactly the low range's driver current to the printed precision (ratio 1.000) at every corner (row `range_open`, extracted, run A). An unknown level on the pin is not modelled: the model's outputs are then NaN.

## Power-up and ruggedness

Power-up is simulated with the cell connected through its bond wires by a 1 ns edge at 3.6 V, with 0 dBm of drive present. The peak stress is 3.15 to 3.23 V over the corners (run A), under the 3.3 V rating. The reference starts within 0.1 us of the cell.

Ruggedness at 3.6 V (`make rugged`, run of 2026-12-22 on the tree of commit 49b1196 with the study's drive corrected, extracted core): the greatest peak VGS, VGD or VDS of any device.

| Case | tt | ff_cold | ff_hot |
|---|---|---|---|
| 50 ohm, +3 dBm | 3.58 V | 4.42 V | 3.45 V |
| 50 ohm, +6 dBm | 3.91 V | 4.72 V | 3.80 V |
| VSWR 3, 0 dBm, worst of eight phases | 6.01 V | 6.44 V | 5.07 V |
| VSWR 3, +3 dBm, worst of four phases | 6.39 V | 6.77 V | 5.44 V |

The worst device under a detuned antenna is M3, whose VDS exceeds the isolated device's 5.2 V minimum BVDSS at tt and ff_cold. The IP must not be operated into a VSWR of 3 at 3.6 V without a protection outside it. The crossings of the corner ranges are recorded in the studies note.

## Open items

Every row below stands in `signoff/pending` with its best figure.

| Item | Limit | Best figure | Where |
|---|---|---|---|
| Stack drain efficiency | at least 25% | 24.0% | ss_hot, extracted |
| Stack swing spread at 3.6 V | at most 15% | 20.7% | ss_cold, extracted |
| Stack swing spread, core alone | at most 15% | 20.3% | ss_cold, extracted core alone |
| High less low range at 0 dBm | 6 to 12 dB | 5.39 dB | ff_cold, extracted |
| LVS of the core in signoff | match | signoff's reader refuses the isolbox | the kit's LVS matches every device but the isolboxes' n-region terminals |

The stretch aims of 10 degrees a stage and 30 degrees across the stack, and of 5 degrees of AM-PM, are missed at every corner.
