# Datasheet: 2.45 GHz stacked-MOS power amplifier, IHP SG13G2

The IP is the power amplifier of a 2.45 GHz radio for a wearable patch. It runs straight from a lithium cell (2.7 to 3.6 V) over -20 to 85 C and delivers at least 9 dBm into 50 ohm from 0 dBm of drive. Three HV nMOS devices are stacked so that no device sees more than its 3.3 V rating while the output swings over most of the cell's voltage. A static range pin lowers the output by about 9 dB. Nothing is trimmed, and the IP contains no logic.

## Block diagram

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

A common-source driver of seven units under one HV cascode takes the input from 50 ohm. A feed coil and a series MIM hand its output to the stack's gate, and the feed coil runs from VBAT through an RC of its own. The core's own supply, from which C3, C2b and the ladder take their AC ground, comes from VBAT through a second RC in the interstage, 16 ohm with 10.8 pF to `vss_pa`. M2 and M3 sit in the kit's isolbox with their bulks at their sources, their gates are held by series MIM capacitors (C2 to ground with a quarter of it to VBAT, C3 to VBAT), a diode-connected HV nMOS from the drain to M3's gate lifts that gate at the drain's crest, and a resistor ladder from VBAT to a VGS replica sets M2's gate DC. The choke to VBAT_PA is also the shunt inductor of the L match to 50 ohm. A constant-gm reference biases the driver and M1 through replicas, and a term taken from both replicas rises with the cell and falls with temperature, so the gain holds against both. The range pin switches five of the driver's seven units. The interstage, the stack and the output match return to `vss_pa`, a ground port of their own, and the driver, the bias and the guard to `vss`. A swing guard (`pa_guard`, with its sensors and gate clamps in the core) protects the devices against a detuned antenna; it is described below with its open items.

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
| vss_pa | ground | ground of the interstage, the stack core and the output match, which carry the load's return current; the other six down-bonds (0.167 nH is assumed). The two grounds meet only on the exposed pad, whose return to the board is assumed to be 20 pH and must lie between 0 and 30 pH for K |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Cell voltage (vbat, vbat_pa) | 2.7 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| Input frequency | | 2.45 | | GHz |
| Range pin high level | 1.08 | 1.2 | 3.3 | V |
| Available input power, specified operation | | 0 | | dBm |
| Ground bond inductance, vss and vss_pa | | 0.25, 0.167 | | nH |
| Exposed pad to board | 0 | 20 | 30 | pH |

## Sources of the figures

Every figure below names its source and its run:

- **Extracted**: transistor simulation of the whole amplifier with the drawn stack core as extracted (Magic's netlist with the drawn isolboxes added) and the other blocks as schematics. Run J is the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone of commit b4e6413, 2026-12-25 (`build/signoff/pa`), the present circuit. Its `signoff run signoff/stack_core.toml` gives the core alone and its `signoff run signoff/pa_crossings.toml` the stability at the crossings. The S-parameters at 2.449 GHz and the least K near 2.2 GHz are read from run J's stability sweeps.
- **Model**: the behavioural model (`model/pa_model.sv`), fitted in the same run J at each corner from stepped block runs on the extracted core, and its sweeps from the same model bench runs (the model sweeps note).
- **Schematic**: no figure here is from the schematic core alone.
- **Earlier runs**, named where a figure still comes from one, each the `signoff run signoff/pa.toml` of `.ci/run` on a clean clone: run I on commit ebf791d (2026-12-24), whose core had xc2b 0.2 um lower; run H on commit b399f71 (2026-12-24), the circuit before the core's supply filter; run D on commit c05bf0d (2026-12-23), the first with the guard's present detector; and run A on commit 46f6b9f (2026-12-22), before the swing guard. The ruggedness study and the gain split ran on clean clones of commits before the core's supply filter, which each names, and the corner crossings and the sweep check on a clean clone of ebf791d.

The corners are the kit's process corners at the cell's extremes: tt (3.3 V, 27 C), ss_cold (2.7 V, -20 C), ss_hot (2.7 V, 85 C), ff_cold (3.6 V, -20 C) and ff_hot (3.6 V, 85 C), with the range pin at 1.2 V (1.08 V at ss_cold). Supply current is taken at 3.3 V and 27 C, and stress and balance at 3.6 V.

## Electrical characteristics

High range at 2.45 GHz and 0 dBm available drive unless stated. Extracted, run J.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power, high range | at least 9 | **13.32** | 11.83 | 9.79 | **14.27** | **13.19** | dBm |
| Output power, low range | at least 0 | 5.07 | 3.12 | 0.52 | 7.99 | 5.58 | dBm |
| High less low range at 0 dBm | 6 to 12 | 8.26 | 8.71 | 9.27 | 6.28 | 7.60 | dB |
| Small-signal gain at -20 dBm, high range | 12.6 to 16.6 | 12.82 | **10.36** | **9.99** | 15.00 | 14.99 | dB |
| Small-signal gain at -20 dBm, low range | | 2.16 | -0.57 | -0.53 | 4.27 | 4.66 | dB |
| Gain step at -20 dBm | 8 to 14 | 10.66 | 10.93 | 10.51 | 10.73 | 10.33 | dB |
| Stack drain efficiency | at least 25 | 33.2 | 35.7 | 26.1 | 30.7 | 27.7 | % |
| Supply current at 3.3 V, 27 C | at most 25 | 23.0 | 21.6 | 21.6 | 24.4 | 24.4 | mA |
| Supply current at 3.3 V, 27 C, low range | at most 10 | 8.12 | 7.05 | 7.05 | 9.35 | 9.35 | mA |
| Driver current, high range (at -20 dBm) | | 2.39 | 1.72 | 2.58 | 2.31 | 3.56 | mA |
| Driver current, low range (at -20 dBm) | | 0.70 | 0.51 | 0.76 | 0.68 | 1.05 | mA |
| \|S11\| at 2.449 GHz | | -23.4 | -19.9 | -20.5 | -26.8 | -27.7 | dB |
| \|S21\| at 2.449 GHz | | 12.6 | 10.1 | 9.9 | 14.7 | 15.0 | dB |
| \|S22\| at 2.449 GHz | | -1.7 | -1.2 | -1.3 | -2.5 | -2.5 | dB |
| \|S12\| at 2.449 GHz | | -54.9 | -56.3 | -56.5 | -53.5 | -53.6 | dB |
| Least Rollett K, 0.1 to 10 GHz, both ranges | above 1 | 2.02 | 2.14 | 2.13 | 1.97 | 1.95 | |
| Least K near 2.2 GHz, high range | above 1 | 3.90 | 4.47 | 4.97 | 3.72 | 3.37 | |
| Least K with the paddle at 0 or 30 pH, both ranges | above 1 | 2.01 | 2.12 | 2.12 | 1.96 | 1.94 | |
| Greatest \|delta\| | below 1 | 0.54 | 0.53 | 0.53 | 0.54 | 0.55 | |
| Bias start-up after the cell reaches 95% | at most 10 | 0.11 | 0.08 | 0.10 | 0.10 | 0.09 | us |

The supply currents at 3.3 V and 27 C are taken at each corner's process, so ss_cold and ss_hot share a figure, as do ff_cold and ff_hot. The limits of the small-signal gain, the output ceiling of 13 dBm at 0 dBm, the low range's current and the range step at 0 dBm are the project's own. Figures in bold miss a limit and are listed under open items; the high range's output misses only the ceiling. The S-parameters are read at 2.449 GHz, the stability sweep's point nearest 2.45 GHz. Ten mismatch samples at tt keep the gain step between 10.54 and 10.79 dB and the high range's small-signal gain between 12.29 and 13.76 dB.

K is least near the end of the sweep at every corner, at 9.59 GHz at tt, 9.14 and 9.12 GHz at the slow corners and 10 GHz at the fast ones. The high range's gain peaks near 2.2 GHz (about 20 dB, plot below), and K dips there to the figures of the table's second K row. The dip deepens as the paddle's return grows: at 30 pH it reads 1.99 at ff_hot and 1.36 at x_ss_cold_bcs, the least of every corner and crossing (run J's crossings). Over the range that the ports table allows, 0 to 30 pH, K stays above 1 at every corner and every crossing, and over ten mismatch samples at each fast corner it reads 1.947 to 1.994 with the package's 20 pH. Beyond that range the dip at the slow cold crossings reads 1.14 at 35 pH (scratch sweeps, design failures).

The gain at -20 dBm spans 5.01 dB over the corners. Before the cell and temperature terms and the second ground port it spanned 7.84 dB (10.20 dB at ss_hot to 18.04 dB at ff_cold, `signoff run signoff/pa.toml` at commit 6f3b558). The studies note splits it by cause.

### Stress and balance at 3.6 V

Extracted, run J, with the core alone from the same CI run's core sign-off.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Stack swing spread | at most 15 | 5.1 | 9.6 | 8.3 | 8.8 | 6.8 | % |
| Stack swing spread, core alone | at most 15 | 4.8 | 7.7 | 7.1 | 9.5 | 7.6 | % |
| Peak VGS, VGD or VDS, any device | below 3.3 | 2.92 | 2.89 | 2.84 | 3.04 | 2.96 | V |
| Peak drain to bulk, any device | below 12 | 4.79 | 4.78 | 4.71 | 4.83 | 4.74 | V |
| Peak stress at power-up (1 ns edge, drive present) | at most 3.3 | 3.22 | 3.18 | 3.19 | 3.23 | 3.24 | V |

Ten mismatch samples at tt and 3.6 V keep the swing spread between 4.82 and 5.27%. The worst device at 3.6 V is a bias pMOS that feeds M1's replica (xmpc5) at tt and the fast corners, and the range pin's second inverter (xinv2) at the slow corners; every stacked device stays lower. At power-up VBAT overshoots on its bond wire. The bias block's nodes and a quarter of C2 are returned to VBAT so that they step up with it, and the terms are slowed behind the reference's start. The worst device is then the reference's start-up device (xms1, gate to drain) at every corner but ss_cold, where it is a driver mirror pMOS (xmpa6).

### Model

Model, fitted and run in run J at each corner. The agreement is with the transistor run of the same bench, and the sweep figures come from the same model bench runs (model sweeps note).

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|---|
| Output power at 0 dBm, model | at least 9 | 13.26 | 11.76 | 9.90 | 14.24 | 13.10 | dBm |
| Model less transistors at 0 dBm | within 1 | -0.06 | -0.07 | +0.11 | -0.03 | -0.08 | dB |
| Small-signal gain (-30 dBm), high range | | 13.3 | 10.6 | 9.9 | 15.8 | 15.3 | dB |
| Input 1 dB compression, high range | | 1.2 | 2.5 | 1.3 | -0.7 | -2.0 | dBm |
| Output at 1 dB compression, high range | | 13.5 | 12.1 | 10.2 | 14.1 | 12.3 | dBm |
| Output at +6 dBm, high range | | 13.69 | 12.12 | 10.30 | 14.73 | 13.76 | dBm |
| Output at +6 dBm, low range | | 12.01 | 10.77 | 8.29 | 12.75 | 11.77 | dBm |
| AM-PM up to 1 dB compression | aim 5 | 29.7 | 40.3 | 31.5 | 22.6 | 16.3 | deg |

The low range does not compress by 1 dB below +6 dBm, because its gain first rises with drive. The model's sweeps are tabled in the model sweeps note. Its curve departs from the transistors' most between -15 and -3 dBm, where the stages' polynomials cannot follow the driver's gain expansion (the sweep study's high bench at tt, run as `make sweep-check` runs it on a clean clone of commit ebf791d, against the model's tt sweep of run I):

| Available input (dBm) | -20 | -10 | -5 | -2 | 0 | 2 | 4 | 6 |
|---|---|---|---|---|---|---|---|---|
| Transistors, extracted (dBm) | -7.16 | 6.08 | 11.18 | 12.76 | 13.32 | 13.68 | 13.94 | 14.14 |
| Model (dBm) | -6.60 | 4.52 | 10.45 | 12.62 | 13.26 | 13.60 | 13.73 | 13.69 |

![Output power, gain and efficiency against input power (model, run J)](plot_power.png)

![AM-PM against input power (model, run J)](plot_ampm.png)

![S-parameters and K against frequency, high range (extracted, run J)](plot_sparams.png)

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

Simulated on the drawn core (extracted, run J):

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Unit |
|---|---|---|---|---|---|---|
| Rotation of M1's swing | -48.8 | -43.6 | -49.5 | -53.0 | -54.1 | deg |
| Rotation of M2's swing | -23.0 | -23.3 | -32.0 | -19.0 | -23.4 | deg |
| Rotation of M3's swing | -1.9 | -5.3 | 2.0 | -2.5 | 4.8 | deg |
| Rotation across the stack (aim 30) | 73.7 | 72.2 | 79.5 | 74.6 | 72.7 | deg |
| Swing spread, 0 dBm at the corner's own supply | 8.7 | 26.5 | 17.2 | 8.8 | 6.8 | % |
| M3's small-signal swing against the mean | -31.7 | -53.0 | -52.5 | -12.2 | -8.8 | % |

![Stage rotation (extracted, run J)](plot_rotation.png)

The stage rotations miss the 10 degree aim at every corner.

## Range pin

The pin drives the bias mirror's nMOS legs through two inverters, so the radio's 1.2 V logic switches it directly. It trips between 0.56 and 0.70 V over corners (run of commit a6a36b9; the pin's inverters are in the bias block, which has not changed since). In the low range the bias of five of the seven driver units is grounded, so the driver current falls to 2/7 (0.2936 to 0.2952 over corners, extracted, run J) while the units keep their current density. The small-signal step is 10.33 to 10.93 dB (run J).

An open pin is held low by its 550 kohm pull-down and selects the low range. A bench copy with the pin left on its pad capacitance alone draws exactly the low range's driver current to the printed precision (ratio 1.000) at every corner (row `range_open`, extracted, run J). An unknown level on the pin is not modelled: the model's outputs are then NaN.

## Swing guard

The guard protects the IP's devices against a detuned antenna. It has two parts.

- **Fast limit.** Two series diode-connected HV nMOS of 160 um from d3 to g3 and of 60 um from d2 to g2, in M3's and M2's p-wells, with a 3 um crest device on M2. They conduct only above the normal swing into 50 ohm and lift the upper gates within an RF cycle, so the stack shares a detuned load's swing among its three devices. 20 ohm in series with C3 lets them move g3 at the crest without first charging C3, and damps M3's gate against the negative conductance that their capacitance across M3 gives the drain near 5 GHz.
- **Slow loop.** Compensated dividers at 0.28 on d3, d2 and d1 feed pMOS sensors in the core, and one at 0.22 on the cascode's drain feeds a fourth in `pa_guard`. Their crest currents meet on `sns`, which a common-gate nMOS holds at 0.04 to 0.14 V so that no sensor conducts backwards on its troughs. Two replicas of the sensors in the bias block, held at a quarter of the cell, give the threshold current. One biases the common gate, and the other feeds the integrator node `det`. Above the threshold the common gate carries less than that feed, det rises, and an nMOS steering device takes up to three and a half reference units (`glim`) from the driver's replica, which lowers the driver's bias.

The threshold stands for about 3.2 V of a device's VDS at 3.6 V. Replica and sensors share their threshold voltage, so it follows the swing and not the process, and at 2.7 V it falls with the cell, as the normal swing does. Its dividers and replicas draw about 50 uA from the cell at 3.6 V, reckoned from their resistances and run D's threshold currents, and glim takes nothing while the guard is idle.

| Figure (run J, 3.6 V, 0 dBm) | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Normal peak VGS, VGD or VDS at 50 ohm, 3.6 V (V) | below 3.3 | 2.92 | 2.89 | 2.84 | 3.04 | 2.96 |
| Guard's steering at 50 ohm, 3.6 V (% of the replica) | at most 1 | 0.00 | 0.00 | 0.00 | 0.00 | 0.03 |
| Peak of any device, 20 ns after a step to VSWR 3, 3.6 V (V) | at most 4.5 | 4.01 | 4.13 | 3.78 | 4.06 | 3.78 |
| Guard's sensed over threshold current into VSWR 3 | at least 1 | 1.74 | 1.56 | 1.69 | 1.91 | 1.98 |
| Guard loop's phase margin (deg) | at least 45 | 85 | 79 | 81 | 111 | 76 |
| Guard loop's crossover (MHz) | | 1.6 | 1.6 | 1.5 | 0.8 | 3.2 |
| Peak stress, guard tripped, 3.6 V (V) | at most 3.3 | 2.82 | 2.88 | 2.83 | 2.92 | 2.92 |
| Driver replica's current, guard tripped (uA) | at least 10 | 23.2 | 13.1 | 29.3 | 19.6 | 41.8 |

The first row is the normal peak that each threshold must stay above, and the threshold stands for about 3.2 V of a device's VDS. Into VSWR 3 at 225 degrees the sensed current is 1.56 to 1.98 times the threshold with the steering held off, and at 50 ohm the steering takes under 0.05% of the replica's current. The load step of the third row comes at 50 ns, once the stack has settled at 50 ohm, and every device stays under 4.5 V (4.13 V at ss_cold). Into that load the loop settles with det at 0.80 to 1.18 V, short of the 1.3 V at which the steering takes all of glim's three and a half units; with three units and M2's 3 um crest device it reached that full scale at ff_cold and its gain fell away (design failures).

`make rugged` stepped the load from 50 ohm to VSWR 3 at 180 degrees at 50 ns, 0 dBm, 3.6 V, and ran 600 ns past the step on a clean clone of commit 9188c52, extracted core (the circuit of run H, before the core's supply filter, and not run again since). The greatest peak VGS, VGD or VDS of any device, in V, M2's but where named:

| Window | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 20 ns after the step | 3.97 | 4.00 | 3.62 | 4.04 | 3.79 |
| 550 to 600 ns after the step | 3.23 | **3.39** | 3.07 | 3.19 | 2.98 (xbias.xmpa1) |

At ss_cold the loop is slowest, since the threshold current is smallest there and the excess that charges det is small, and M2 stays 0.09 V over the 3.3 V rating 600 ns after the step. At the slow cold crossing with best-case passives it stays at 3.44 V (studies). The window for each threshold, between the normal peak at 3.6 V and 3.3 V, holds at every corner and crossing: the guard is idle at 50 ohm everywhere (under 0.02% of the replica at 3.6 V at the crossings) and trips into VSWR 3 by 1.11 to 2.95 times the threshold at the crossings (`make crossings` on ebf791d). Over ten mismatch samples at tt it tripped by 1.64 to 2.30 times on commit a9fde7a, and that has not been read since (studies).

## Power-up and ruggedness

Power-up is simulated with the cell connected through its bond wires by a 1 ns edge at 3.6 V, with 0 dBm of drive present. The peak stress is 3.18 to 3.24 V over the corners (run J), under the 3.3 V rating. The reference starts within 0.11 us of the cell.

Ruggedness at 3.6 V was run with the guard by `make rugged` on a clean clone of commit 9188c52 (the circuit of run H, extracted core, studies note), and before the guard and the bias terms on a clean clone of commit 38a4485. The greatest peak VGS, VGD or VDS of any device, in V:

| Case | Window | tt before | tt with the guard | ff_cold before | ff_cold with the guard | ff_hot before | ff_hot with the guard | worst of nine, with the guard |
|---|---|---|---|---|---|---|---|---|
| 50 ohm, +3 dBm | settled | 3.45 | 2.99 | 3.95 | 3.27 | 3.47 | 3.03 | 3.32 (x_ss_hot_bcs) |
| 50 ohm, +6 dBm | settled | 3.83 | 3.19 | 4.14 | **3.53** | 3.82 | 3.11 | **3.58** (x_ss_hot_bcs) |
| VSWR 3, 0 dBm, worst phase | settled | 4.92 | 3.56 | 5.02 | 3.72 | 4.45 | 3.38 | 3.94 (x_ss_cold_bcs) |
| VSWR 3, +3 dBm, worst phase | settled | 5.04 | 3.77 | 5.14 | 3.95 | 4.52 | 3.57 | 4.12 (x_ss_cold_bcs) |
| Load step to VSWR 3, 0 dBm | 20 ns after the step | | 3.97 | | 4.04 | | 3.79 | 4.35 (x_ss_cold_bcs) |
| Load step to VSWR 3, 0 dBm | 600 ns after the step | | 3.23 | | 3.19 | | 2.98 | **3.44** (x_ss_cold_bcs) |

Before the guard the windows were the last 24 periods of 45 ns and four phases at +3 dBm. With it they are the last 10 periods of 45 ns and eight phases, but for the +6 dBm overdrive and the load step, which run to 650 ns, and the load step goes to 180 degrees. The settled figures of the 45 ns runs show the fast limit alone, because the loop acts over hundreds of nanoseconds, and are not held to 3.3 V. With the guard every device stays under the 4.5 V aim in the first 20 ns of every case (4.46 V at most, M2 at +3 dBm and 180 degrees at the slow cold crossing), well under the isolated device's 5.2 V minimum BVDSS. M2 stays over its 3.3 V rating 600 ns after a load step at ss_cold and the slow cold crossing, and +6 dBm of overdrive leaves the driver's cascode or M1 over it at five of nine corners. Those cases stand in `signoff/pending`.

## Open items

Every row below stands in `signoff/pending` with its best figure, but the guard's cost, which is a budget of the architecture and not a row.

| Item | Limit | Best figure | Where |
|---|---|---|---|
| Small-signal gain window, lower bound | at least 12.6 dB | 9.99 dB | ss_hot, extracted, run J |
| Output at 0 dBm, ceiling | at most 13 dBm | 14.27 dBm | ff_cold, extracted, run J; also tt and ff_hot |
| Peak stress into a VSWR of 3 at 3.6 V, 600 ns after a step | 3.3 V rating | 3.39 V at ss_cold, 3.44 V at x_ss_cold_bcs (3.51 V after the range switch at ss_cold) | make rugged on 9188c52, extracted |
| Overdrive of +6 dBm at 3.6 V, settled | 3.3 V rating | 3.58 V on the driver's cascode at x_ss_hot_bcs, 3.53 V on M1 at ff_cold, over 3.3 V at five of nine corners | make rugged on 9188c52, extracted |
| Guard's cost at 50 ohm | 0.2 dB | 0.62 dB (high), 1.51 dB (low) at ss_hot | run J against run A, extracted |
| Crossings | the rows | range step, gain window, ceiling, one loop margin and the tripped replica's current missed | make crossings on ebf791d, extracted (studies) |
| Crest fault of the core | caught | no longer caught, the clamps absorb it (13.75% at ff_cold) | run J's core sign-off |
| LVS of the core in signoff | match | signoff's reader refuses the isolbox | the kit's LVS matches every device but the isolboxes' n-region terminals |
| Driver's layout and its configuration | | not drawn | the locked row of the drawn driver waits for it |

The stretch aims of 10 degrees a stage and 30 degrees across the stack, and of 5 degrees of AM-PM, are missed at every corner.
