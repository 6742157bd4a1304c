# Datasheet: 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

The IP is the power amplifier of a 2.45 GHz radio for a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. Three HV nMOS devices are stacked so that no device sees more than its 3.3 V rating while the output swings over most of the cell's voltage. A static range pin lowers the output by about 9 dB. Nothing is trimmed, and the IP contains no logic.

## Block diagram

```
 vbat ───┬──────────────┬───────────────┬──────────────────┐        vbat_pa
         │              │               │                  │           │
 rfin ──►│ pa_driver ───┴─ pa_interstage ─► stack_core ─────┴─ pa_output_match ──► rfout
         │ 7 units +    │  coil, MIM,     │  M1 M2 M3,             choke, MIM,      50 ohm
         │ cascode      │  feed RC,       │  C2 C3, ladder,        decoupling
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

A common-source driver of seven units under one HV cascode takes the input from 50 ohm. A feed coil and a series MIM hand its output to the stack's gate, and the feed coil runs from VBAT through an RC of its own. M2 and M3 sit in the kit's isolbox with their bulks at their sources, their gates are held by series MIM capacitors (C2 to ground with a quarter of it to VBAT, C3 to VBAT), a diode-connected HV nMOS from the drain to M3's gate lifts that gate at the drain's crest, and a resistor ladder from VBAT to a VGS replica sets M2's gate DC. The choke to VBAT_PA is also the shunt inductor of the L match to 50 ohm. A constant-gm reference biases the driver and M1 through replicas, and a term taken from both replicas rises with the cell and falls with temperature, so the gain holds against both. The range pin switches five of the driver's seven units. The interstage, the stack and the output match return to `vss_pa`, a ground port of their own, and the driver, the bias and the guard to `vss`. A swing guard (`pa_guard`, with its sensors and gate clamps in the core) protects the devices against a detuned antenna; it is described below with its open items.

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
| vss | ground | ground of the driver, its input termination and the bias block; four of the exposed pad's ten down-bonds (0.25 nH is assumed) |
| vss_pa | ground | ground of the interstage, the stack core and the output match, which carry the load's return current; the other six down-bonds (0.167 nH is assumed). The two grounds meet only on the exposed pad, whose return to the board is assumed to be 20 pH and must stay under about 25 pH for K |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Cell voltage (vbat, vbat_pa) | 2.7 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Input frequency | | 2.45 | | GHz |
| Range pin high level | 1.08 | 1.2 | 3.3 | V |
| Available input power, specified operation | | 0 | | dBm |
| Ground bond inductance, vss and vss_pa | | 0.25, 0.167 | | nH |
| Exposed pad to board | | 20 | 25 | pH |

## Sources of the figures

Every figure below names its source and its run:

- **Extracted**: transistor simulation of the whole amplifier with the drawn stack core as extracted (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics. Run A is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit 46f6b9f, 2026-12-22 (`build/signoff/pa`). Run B is the `signoff run signoff/stack_core.toml` of the same CI run. The studies ran on clean clones of commit c9a6136, whose circuits differ from 46f6b9f's in one comment.
- **Model**: the behavioural model (`model/pa_model.sv`), fitted in the same run A at each corner from stepped block runs on the extracted core.
- **Schematic**: no figure here is from the schematic core alone.
- **Run H** is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit b399f71, 2026-12-24, with M2's crest device at 3 um and the guard's steering limit at three and a half reference units; the guard figures below and the README's results table are run H's. Its core sign-off gives the core's area and the crest fault's figure.
- **Run G** is the same on commit 81c7ce5, with the cascode's divider at 0.28; it failed `guard_margin` at tt (design failures), and no figure here is from it.
- **Run F** is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit 62c6f78, 2026-12-24, with M3's fast-limit diodes at 160 um, 20 ohm in series with C3 and a 5.2 nH choke, M2's crest device at 2 um and three units of steering limit.
- **Run E** is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit 768a041, 2026-12-23, with the present detector and the benches at a 3 ps maximum step, which reads the output 0.01 to 0.05 dB under the 2 ps of the earlier runs; the earlier guard figures were run E's.
- **Run D** is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit c05bf0d, 2026-12-23, the first with the present detector.
- **Run C** is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit 25ebdde, 2026-12-23, the first with the swing guard. The tables under Electrical characteristics are still run A's, from before the guard. The guard costs 0.6 dB of the high range's output at ss_hot, 1.6 dB of the low range's and 1.9 dB of the small-signal gain there.

The corners are the kit's process corners at the cell's extremes: tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C), ss_hot (2.7 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C), with the range pin at 1.2 V (1.08 V at ss_cold). Supply current is taken at 3.3 V and 27 C, and stress and balance at 3.6 V.

## Electrical characteristics

High range at 2.45 GHz and 0 dBm available drive unless stated. Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power, high range | at least 9 | 13.66 | 12.22 | 10.41 | **14.63** | **13.63** | dBm |
| Output power, low range | at least 0 | 6.38 | 4.58 | 2.03 | 8.89 | 6.66 | dBm |
| High less low range at 0 dBm | 6 to 12 | 7.28 | 7.64 | 8.38 | **5.74** | 6.97 | dB |
| Small-signal gain at -20 dBm, high range | 12.6 to 16.6 | 14.34 | 12.13 | **11.88** | 16.18 | 16.23 | dB |
| Small-signal gain at -20 dBm, low range | | 3.73 | 1.32 | 1.42 | 5.47 | 5.87 | dB |
| Gain step at -20 dBm | 8 to 14 | 10.61 | 10.80 | 10.46 | 10.70 | 10.36 | dB |
| Stack drain efficiency | at least 25 | 38.4 | 40.0 | 30.7 | 39.1 | 34.1 | % |
| Supply current at 3.3 V, 27 C | at most 25 | 21.7 | 21.0 | 21.0 | 22.1 | 22.1 | mA |
| Supply current at 3.3 V, 27 C, low range | at most 10 | 8.61 | 7.52 | 7.52 | 9.74 | 9.74 | mA |
| Driver current, high range (at -20 dBm) | | 2.38 | 1.72 | 2.58 | 2.30 | 3.54 | mA |
| Driver current, low range (at -20 dBm) | | 0.70 | 0.50 | 0.75 | 0.67 | 1.03 | mA |
| \|S11\| at 2.51 GHz | | -23.6 | -19.9 | -20.5 | -27.8 | -29.2 | dB |
| \|S21\| at 2.51 GHz | | 12.8 | 10.5 | 10.4 | 14.6 | 14.8 | dB |
| \|S22\| at 2.51 GHz | | -2.5 | -2.0 | -2.0 | -3.1 | -3.2 | dB |
| \|S12\| at 2.51 GHz | | -57.4 | -58.4 | -58.5 | -56.2 | -56.3 | dB |
| Least Rollett K, 0.1 to 10 GHz, both ranges | above 1 | 1.87 | 1.83 | 1.86 | 2.14 | 2.15 | |
| Greatest \|delta\| | below 1 | 0.59 | 0.59 | 0.59 | 0.56 | 0.56 | |
| Bias start-up after the cell reaches 95% | at most 10 | 0.11 | 0.11 | 0.11 | 0.10 | 0.09 | us |

The supply currents at 3.3 V and 27 C are taken at each corner's process, so ss_cold and ss_hot share a figure, as do ff_cold and ff_hot. The limits of the small-signal gain, the output ceiling of 13 dBm at 0 dBm, the low range's current and the range step at 0 dBm are the project's own. Figures in bold miss their limit and are listed under open items. The S-parameters are read at 2.51 GHz, the stability sweep's point nearest 2.45 GHz. Ten mismatch samples at tt keep the gain step between 10.50 and 10.72 dB and the high range's small-signal gain between 13.69 and 15.18 dB. K is least at 10 GHz, the end of the sweep, at every corner.

The gain at -20 dBm spans 4.35 dB over the corners. Before the cell and temperature terms and the second ground port it spanned 7.84 dB (10.20 dB at ss_hot to 18.04 dB at ff_cold, `signoff run signoff/pa.toml` at commit 6f3b558). The studies note splits it by cause.

### Stress and balance at 3.6 V

Extracted, run A.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Stack swing spread | at most 15 | 8.1 | 13.5 | 12.5 | 5.8 | 3.2 | % |
| Stack swing spread, core alone (run B) | at most 15 | 6.9 | 11.7 | 11.1 | 5.9 | 2.3 | % |
| Peak VGS, VGD or VDS, any device | below 3.3 | 2.97 | 2.93 | 2.89 | 3.08 | 3.01 | V |
| Peak drain to bulk, any device | below 12 | 4.76 | 4.76 | 4.73 | 4.75 | 4.71 | V |
| Peak stress at power-up (1 ns edge, drive present) | at most 3.3 | 3.18 | 3.16 | 3.15 | 3.21 | 3.20 | V |

Ten mismatch samples at tt and 3.6 V keep the swing spread between 7.85 and 8.62%. The worst device at 3.6 V is a bias pMOS that feeds a replica (xmpc5 or xmpa6) at every corner but ss_hot, where it is the driver's cascode. At power-up VBAT overshoots on its bond wire. The bias block's nodes and a quarter of C2 are returned to VBAT so that they step up with it, and the terms are slowed behind the reference's start. The worst device is then a driver mirror pMOS (xmpa6) at every corner.

### Model

Model, fitted and run in run A at each corner. The agreement is with the transistor run of the same bench. The sweep figures come from `make sweeps` on a clean clone of commit c9a6136 (2026-12-22), whose fits and 0 dBm figures equal run A's to the printed digits.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power at 0 dBm, model | at least 9 | 13.53 | 12.23 | 10.59 | 14.44 | 13.49 | dBm |
| Model less transistors at 0 dBm | within 1 | -0.13 | +0.01 | +0.18 | -0.19 | -0.15 | dB |
| Small-signal gain (-30 dBm), high range | | 14.9 | 12.4 | 11.9 | 17.1 | 16.8 | dB |
| Input 1 dB compression, high range | | -0.5 | 0.9 | -0.4 | -2.2 | -4.2 | dBm |
| Output at 1 dB compression, high range | | 13.4 | 12.4 | 10.5 | 13.9 | 11.6 | dBm |
| Output at +6 dBm, high range | | 14.06 | 12.49 | 10.87 | 15.47 | 14.30 | dBm |
| Output at +6 dBm, low range | | 12.33 | 11.32 | 9.22 | 12.95 | 12.15 | dBm |
| AM-PM up to 1 dB compression | aim 5 | 23.6 | 34.9 | 27.2 | 16.3 | 10.9 | deg |

The low range does not compress by 1 dB below +6 dBm, because its gain first rises with drive. The model's sweeps are tabled in the model sweeps note. Its curve departs from the transistors' most between -15 and -3 dBm, where the stages' polynomials cannot follow the driver's gain expansion (the sweep study's high bench at tt, `make sweep-check` on the same clean clone of commit c9a6136, against the model's tt sweep from its `make sweeps`):

| Available input (dBm) | -20 | -10 | -5 | -2 | 0 | 2 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|
| Transistors, extracted (dBm) | -5.65 | 7.49 | 11.98 | 13.23 | 13.66 | 13.96 | 14.19 | 14.37 |
| Model (dBm) | -4.93 | 6.00 | 11.25 | 12.97 | 13.53 | 13.90 | 14.06 | 14.06 |

![Output power, gain and efficiency against input power (model, make sweeps at c9a6136)](plot_power.png)

![AM-PM against input power (model, make sweeps at c9a6136)](plot_ampm.png)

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
| Rotation of M1's swing | -41.4 | -38.2 | -43.9 | -40.5 | -44.6 | deg |
| Rotation of M2's swing | -20.8 | -21.7 | -30.5 | -17.3 | -20.7 | deg |
| Rotation of M3's swing | 15.1 | 14.5 | 24.8 | 13.3 | 20.3 | deg |
| Rotation across the stack (aim 30) | 47.0 | 45.4 | 49.6 | 44.5 | 45.0 | deg |
| Swing spread, 0 dBm at the corner's own supply | 12.7 | 30.7 | 23.4 | 5.8 | 3.2 | % |
| M3's small-signal swing against the mean | -11.4 | -31.2 | -30.6 | +4.8 | +7.8 | % |

![Stage rotation (extracted, run A)](plot_rotation.png)

The stage rotations miss the 10 degree aim at every corner.

## Range pin

The pin drives the bias mirror's nMOS legs through two inverters, so the radio's 1.2 V logic switches it directly. It trips between 0.56 and 0.70 V over corners (run of commit a6a36b9; the pin's inverters are in the bias block, which has not changed since). In the low range the bias of five of the seven driver units is grounded, so the driver current falls to 2/7 (0.2915 to 0.2922 over corners, extracted, run A) while the units keep their current density. The small-signal step is 10.36 to 10.80 dB. It is about 0.9 dB smaller than before the second ground port, because the low range's gain rose with it.

An open pin is held low by its 550 kohm pull-down and selects the low range. A bench copy with the pin left on its pad capacitance alone draws exactly the low range's driver current to the printed precision (ratio 1.000) at every corner (row `range_open`, extracted, run A). An unknown level on the pin is not modelled: the model's outputs are then NaN.

## Swing guard

The guard protects the IP's devices against a detuned antenna. It has two parts.

- **Fast limit.** Two series diode-connected HV nMOS of 160 um from d3 to g3 and of 60 um from d2 to g2, in M3's and M2's p-wells, with a 3 um crest device on M2. They conduct only above the normal swing into 50 ohm and lift the upper gates within an RF cycle, so the stack shares a detuned load's swing among its three devices. 20 ohm in series with C3 lets them move g3 at the crest without first charging C3, and damps M3's gate against the negative conductance that their capacitance across M3 gives the drain near 5 GHz.
- **Slow loop.** Compensated dividers at 0.28 on d3, d2 and d1 feed pMOS sensors in the core, and one at 0.22 on the cascode's drain feeds a fourth in `pa_guard`. Their crest currents meet on `sns`, which a common-gate nMOS holds at 0.04 to 0.14 V so that no sensor conducts backwards on its troughs. Two replicas of the sensors in the bias block, held at a quarter of the cell, give the threshold current. One biases the common gate, and the other feeds the integrator node `det`. Above the threshold the common gate carries less than that feed, det rises, and an nMOS steering device takes up to three and a half reference units (`glim`) from the driver's replica, which lowers the driver's bias.

The threshold stands for about 3.2 V of a device's VDS at 3.6 V. Replica and sensors share their threshold voltage, so it follows the swing and not the process, and at 2.7 V it falls with the cell, as the normal swing does. Its dividers and replicas draw about 50 uA from the cell at 3.6 V, reckoned from their resistances and run D's threshold currents, and glim takes nothing while the guard is idle.

| Figure (run H, 3.6 V, 0 dBm) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Normal peak VGS, VGD or VDS at 50 ohm, 3.6 V (V) | below 3.3 | 2.96 | 2.92 | 2.89 | 3.09 | 3.01 |
| Guard's steering at 50 ohm, 3.6 V (% of the replica) | at most 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 |
| Peak of any device, 20 ns after a step to VSWR 3, 3.6 V (V) | at most 4.5 | 3.97 | 4.08 | 3.75 | 4.00 | 3.74 |
| Guard's sensed over threshold current into VSWR 3 | at least 1 | 1.62 | 1.35 | 1.60 | 1.76 | 1.91 |
| Guard loop's phase margin (deg) | at least 45 | 77 | 84 | 80 | 91 | 76 |
| Guard loop's crossover (MHz) | | 2.1 | 1.3 | 1.6 | 1.6 | 3.2 |
| Peak stress, guard tripped, 3.6 V (V) | at most 3.3 | 2.82 | 2.88 | 2.83 | 2.92 | 2.92 |
| Driver replica's current, guard tripped (uA) | at least 10 | 23.2 | 13.1 | 29.3 | 19.6 | 41.8 |

The first row is the normal peak that each threshold must stay above, and the threshold stands for about 3.2 V of a device's VDS. Into VSWR 3 at 225 degrees the sensed current is 1.35 to 1.91 times the threshold with the steering held off, and at 50 ohm the steering takes under 0.05% of the replica's current. The load step of the third row comes at 50 ns, once the stack has settled at 50 ohm, and every device stays under 4.5 V (4.08 V at ss_cold). Into that load the loop settles with det at 1.1 V or less, short of the 1.3 V at which the steering takes all of glim's three and a half units; with three units and M2's 3 um crest device it reached that full scale at ff_cold and its gain fell away (design failures).

`make rugged` stepped the load from 50 ohm to VSWR 3 at 225 degrees at 50 ns, 0 dBm, 3.6 V, and ran 600 ns past the step on a clean clone of commit 7fb5bfc, extracted core (the circuit of run E). The greatest peak VGS, VGD or VDS of any device, in V:

| Window | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 20 ns after the step | 4.45 | 4.60 | 4.19 | 4.50 | 4.14 |
| 550 to 600 ns after the step | 3.23 | 3.35 | 3.15 | 3.23 | 3.18 |

At ss_cold the loop is slowest, since the threshold current is smallest there and the excess that charges det is small, and M2 stays 0.05 V over the 3.3 V rating 600 ns after the step. At the slow cold crossing with best-case passives it stays at 3.61 V (studies). The window for each threshold, between the normal peak at 3.6 V and 3.3 V, holds at every corner and crossing and over ten mismatch samples at tt: the guard is idle at 50 ohm everywhere (under 0.02% of the replica at the crossings) and trips into VSWR 3 by 1.23 to 3.46 times the threshold at the crossings and 1.64 to 2.30 times over the samples (studies).

## Power-up and ruggedness

Power-up is simulated with the cell connected through its bond wires by a 1 ns edge at 3.6 V, with 0 dBm of drive present. The peak stress is 3.15 to 3.21 V over the corners (run A), under the 3.3 V rating. The reference starts within 0.11 us of the cell.

Ruggedness at 3.6 V was run with the guard by `make rugged` on a clean clone of commit 7fb5bfc (extracted core, studies note), and before the guard and the bias terms on a clean clone of commit 38a4485. The greatest peak VGS, VGD or VDS of any device, in V:

| Case | Window | tt before | tt with the guard | ff_cold before | ff_cold with the guard | ff_hot before | ff_hot with the guard | worst of ten, with the guard |
|---|---|---|---|---|---|---|---|---|
| 50 ohm, +3 dBm | settled | 3.45 | 2.98 | 3.95 | 3.18 | 3.47 | 3.03 | 3.33 (x_ss_hot_bcs) |
| 50 ohm, +6 dBm | settled | 3.83 | 3.22 | 4.14 | 3.46 | 3.82 | 3.25 | 3.59 (x_ss_hot_bcs) |
| VSWR 3, 0 dBm, worst phase | settled | 4.92 | 3.70 | 5.02 | 3.70 | 4.45 | 3.49 | 4.07 (x_ss_cold_bcs) |
| VSWR 3, +3 dBm, worst phase | settled | 5.04 | 3.92 | 5.14 | 3.88 | 4.52 | 3.70 | 4.26 (x_ss_cold_bcs) |
| Load step to VSWR 3, 0 dBm | 20 ns after the step | | 4.45 | | 4.50 | | 4.14 | 4.92 (x_ss_cold_bcs) |
| Load step to VSWR 3, 0 dBm | 600 ns after the step | | 3.23 | | 3.23 | | 3.18 | 3.61 (x_ss_cold_bcs) |

Before the guard the windows were the last 24 periods of 45 ns and four phases at +3 dBm, and with it the last 10 periods of 45 ns and eight phases. The settled figures of the 45 ns runs show the fast limit alone, because the loop acts over hundreds of nanoseconds. With the guard M3 stays well under the isolated device's 5.2 V minimum BVDSS in every case, but it passes the 4.5 V aim in the first 20 ns at ss_cold and the slow cold crossing, and M2 stays over its 3.3 V rating 600 ns after a load step there (3.35 V at ss_cold). Those cases stand in `signoff/pending`.

## Open items

Every row below stands in `signoff/pending` with its best figure, but the guard's cost, which is a budget of the architecture and not a row.

| Item | Limit | Best figure | Where |
|---|---|---|---|
| Small-signal gain window, lower bound | at least 12.6 dB | 9.91 dB | ss_hot, extracted, run H |
| Output at 0 dBm, ceiling | at most 13 dBm | 14.18 dBm | ff_cold, extracted, run H; also tt and ff_hot |
| Peak stress into a VSWR of 3 at 3.6 V, 600 ns after a step | 3.3 V rating | 3.39 V at ss_cold, 3.44 V at x_ss_cold_bcs (3.51 V after the range switch at ss_cold) | make rugged on 9188c52, extracted |
| Overdrive of +6 dBm at 3.6 V, settled | 3.3 V rating | 3.58 V on the driver's cascode at x_ss_hot_bcs, 3.53 V on M1 at ff_cold, over 3.3 V at five of nine corners | make rugged on 9188c52, extracted |
| Guard's cost at 50 ohm | 0.2 dB | 0.70 dB (high), 1.59 dB (low) at ss_hot | run H against run A, extracted |
| Crossings | the rows | range step, gain window, ceiling and one loop margin missed | make crossings on ff56421 and 9188c52, extracted (studies) |
| Crest fault of the core | caught | no longer caught, the clamps absorb it (13.71% at ff_cold) | run H's core sign-off |
| LVS of the core in signoff | match | signoff's reader refuses the isolbox | the kit's LVS matches every device but the isolboxes' n-region terminals |
| Driver's layout and its configuration | | not drawn | the locked row of the drawn driver waits for it |

The stretch aims of 10 degrees a stage and 30 degrees across the stack, and of 5 degrees of AM-PM, are missed at every corner.
