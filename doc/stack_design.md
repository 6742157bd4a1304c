# Stack design

The output stack is three sg13_hv_nmos devices (w = 400 um, l = 0.45 um, ng = 40) in series between d3 and ground. M1 is driven at its gate. M2 and M3 each sit in the kit's isolbox with the bulk tied to their own source. M3's gate is held at VBAT through a resistor, and C3 returns to VBAT. M2's gate is set by a ladder from VBAT to a VGS replica, and C2 returns to ground. The core's VBAT is the interstage's filtered supply (`vbat_core`, 16 ohm with 10.8 pF to `vss_pa`), so these returns follow the stack's own ground at RF.

## As built

The circuit that was built departs from the first cut below in six ways. Each was forced by a failing run, and each is in the design failures and the design review.

- M2's n-region sits at VBAT, so its p-well capacitance is a shunt at d1. With the n-region at d2, M2 lagged M1 by a further 25 degrees.
- M3's n-region is fed from d3 through 10 kohm, so at 2.45 GHz it follows d2. Tied to d3, the p-well capacitance across the common-gate device made d3 a negative resistance (K of -229 at tt).
- No external drain-source capacitor is fitted. Every one tried rotated its stage further back, because the HV device's transconductance lags about 25 degrees at 2.45 GHz and equation (19) has no such delay.
- g2 sits two thirds of the way from the replica to VBAT, because under drive M1 swings as much as M3.
- A diode-connected HV nMOS (xd3, 2 um by 0.45 um, in M3's p-well) runs from d3 to g3. At the drain's crest d2 cannot rise past g3 less a threshold, so M3 took the excess swing, most of all when slow and cold. xd3 conducts only while d3 stands a threshold above g3 and lifts g3 there, and C3 holds g3 at the trough, where M3 carries its peak current. With the balance taken off C3, C3 grew from 0.41 to 0.47 pF, which met the output and efficiency at ss_hot. g3 returns to VBAT through 5 kohm, so its lift settles within about 5 ns of a change of drive.
- A quarter of C2 returns to VBAT (xc2b). At RF both returns are ground, and at power-up g2 rises with the cell instead of holding M2's gate at ground while g3 follows the cell through C3.

| Part | Value | Set by |
|---|---|---|
| C2 | 4.5 pF: 3.4 pF (55 x 42 um) to ground, 1.1 pF (55 x 13 um) to VBAT | M2's share of the swing at 3.6 V; M2's VDS at power-up |
| C3 | 0.47 pF (17.6 x 17.6 um), to VBAT | K at ff_cold against output and efficiency at ss_hot |
| xd3 | HV nMOS, 2 um by 0.45 um, one finger | balance at ss_cold against M2's share at ff_cold |
| xrs3 | 20 ohm rppd in series with C3 | the output's reflection under 1 near 5 GHz with the fast limit's diodes across M3; M3's peak after a load step against efficiency at ss_hot |
| Fast limit | two series diodes of 160 um from d3 to g3, of 60 um from d2 to g2 | M3 under 4.5 V after a load step to VSWR 3 at ss_cold against efficiency at ss_hot |
| xrg3 | 5 kohm | g3 settled within the model's 8 ns steps |
| Ladder | three 3.9 kohm units, replica 10 um | g2 at two thirds above VGS, RC 13 ns with C2 |
| Load at d3 | about 180 ohm (0.73 pF series, 5.2 nH choke), no damping resistor since the stack has a ground port of its own | 25 mA at 3.3 V |
| M1 idle | 2.7 mA at tt | K at ff_cold |

The figures below come from `signoff run signoff/pa.toml` at commit 6f3b558 (2026-12-22), which simulates the whole amplifier with the extracted core and the other blocks as schematics.

| Corner | Output (dBm) | Efficiency (%) | Spread at 3.6 V (%) | Worst stage rotation (deg) |
|---|---|---|---|---|
| tt | 13.38 | 32.8 | 6.7 | 37.2 |
| ss_cold | 11.83 | 34.1 | 12.1 | 35.4 |
| ss_hot | 9.74 | 25.4 | 12.1 | 42.0 |
| ff_cold | 14.51 | 33.1 | 4.5 | 34.8 |
| ff_hot | 13.25 | 28.5 | 4.4 | 39.9 |

The extracted core, simulated one finger at a time with less gate resistance than the schematic's device, has about 4 dB more small-signal gain and less rotation than the schematic of the same values. Those values were therefore set on the extracted core. The hand calculation that follows was made for the first cut of the revised core, before these changes, and it is kept as the reasoning behind the load line and the rules.

## First cut

This note gives the hand calculation behind the stack, the capacitor table and the voltage rating. Unless stated otherwise, device figures come from runs of `design/device_point.sp` (one device, bulk at source, kit corner libraries, schematic) made on 2026-12-21. Figures of the first cut come from `signoff sim signoff/pa.toml high --corner tt --samples 0` and `signoff sim signoff/pa.toml core_op --corner tt --samples 0` on the schematic of the first cut of the revised core, also on 2026-12-21. These figures were not refreshed for the circuit as built.

### DC operating point

M3's gate is at VBAT and its drain is at VBAT through the choke, so VDS3 equals VGS3 at every supply. M1 and M2 share what is left, VBAT less VGS3. The ladder puts g2 at (VBAT + VGS)/2, where VGS is the replica's, so with the replica at M2's density VDS1 and VDS2 are each (VBAT less VGS)/2.

At the first cut's idle current of 5.1 mA (core_op, tt, 3.3 V, 27 C), VGS3 is 0.91 V with the isolated bulk, and core_op prints VDS1 = VDS2 = 1.19 V and VDS3 = 0.91 V. The same figures at the ends of the cell's range give:

| VBAT (V) | g2 (V) | VDS1 = VDS2 (V) | VDS3 (V) |
|---|---|---|---|
| 2.7 | 1.81 | 0.90 | 0.91 |
| 3.3 | 2.11 | 1.20 | 0.91 |
| 3.6 | 2.26 | 1.35 | 0.91 |

The thirds are close to equal at 2.7 V only. At 3.6 V M3 holds 0.91 V against 1.35 V for M1 and M2, so C3 must be sized for M3 to take no more than the mean swing there. Note that under drive the mean VGS3 rises with the mean current (1.03 V in the high bench at tt, 3.3 V), which helps M3 a little.

### Knees at ss_hot

A DC sweep of one device (`design/knee.sp`, with `mos_tt` and 27 C for the first row) gives the gate voltage at which it carries 30 mA:

| Corner | VGS for 30 mA at VDS = 0.25 V | VGS for 30 mA at VDS = 1.0 V |
|---|---|---|
| tt, 27 C | 1.63 V | 1.36 V |
| ss, 85 C | 1.96 V | 1.51 V |

The 0.25 V knee at 30 mA peak therefore holds at ss_hot only if each gate reaches about 1.96 V above its source at the current peak. Every figure below takes 0.25 V per device.

### Load line at d3

With aligned swings, each device swings from its DC VDS down to the knee, so the peak swing at d3 is VBAT less three knees. The power at d3 is that amplitude squared over twice the load, and we take 0.5 dB off for the match.

| VBAT (V) | Peak at d3 (V) | Output at 110 ohm (dBm) | Output at 125 ohm (dBm) |
|---|---|---|---|
| 2.7 | 1.95 | 11.9 | 11.3 |
| 3.3 | 2.55 | 14.2 | 13.7 |
| 3.6 | 2.85 | 15.2 | 14.6 |

At 3.3 V the fundamental current is 23.2 mA (110 ohm) or 20.4 mA (125 ohm). Ideal class B would then draw 14.8 or 13.0 mA from the stack. At the 35% stack efficiency of the review the stack alone draws 25.6 mA (110 ohm) or 22.5 mA (125 ohm), against the 25 mA row for the total at 3.3 V and 27 C with its 23 mA budget. Only the upper end of the load range fits, and then only if the driver and bias take less than 0.5 mA, unless the stack's efficiency is better than 35%.

Two limits of this load line should be noted:

- A half-sine drain current carries a fundamental of half its peak, so the 23 mA fundamental at 3.3 V needs about 46 mA peak in class B, well over the 30 mA at which the knee was set. In deep class AB the peak is lower, but the knee at that peak will be over 0.25 V at ss_hot.
- At 3.6 V, M3 has 0.66 V from its DC VDS to the knee against 1.10 V for M1 and M2. If the 15% balance row holds, the swing at d3 is about three times M3's, so the 2.85 V of the table can't be reached with balanced swings.

### Phase of the three swings

When each stage's drain-source swing rotates by the same angle against the one below, the swing at d3 is the phasor sum V·sin(3θ/2)/sin(θ/2) instead of 3V (reference 1, section III.B, equation (9)).

| Rotation per stage | Sum over 3V | Loss |
|---|---|---|
| 10 degrees | 0.990 | 0.09 dB |
| 20 degrees | 0.960 | 0.36 dB |
| 40 degrees | 0.844 | 1.47 dB |

The first cut of the revised core rotates by 73.7 degrees a stage (high bench, tt, 3.3 V, schematic), which costs 5.7 dB by the same formula. The drain-source compensation below is meant to bring it under the 10 degree row.

### Gate and drain-source capacitors

The gate capacitors follow reference 1, section III.A. The real part of the input admittance at M2's source must be 1/Ropt and at M3's source 1/(2 Ropt), with Ropt the load at d3 over three. For the isolated devices the rule is solved again on a nodal model of one device, with its source driven, no gmb, gds kept, the p-well diode and the drain junction from drain to source, and the n-region to substrate diode from drain to ground. The drain-source capacitance used includes the external compensation in the circuit.

The drain-source compensation follows section IV of the same reference. Equation (18) gives what each device's drain-source capacitance must exceed that of the device below by. Taken from M1 up (M1 has no compensation and its drain junction goes to ground), it reduces to equation (19) for equal devices. Its stagewise form is kept because the devices differ and because a device whose junctions already exceed its share raises the share of the one above. The isolbox's p-well capacitance and the drain junction at the DC VDS already lie from drain to source, so the external capacitor is the required total less both, and it is clamped at zero where the junctions exceed it. Equation (20) adds the p-well capacitances as shunts to ground, which doesn't apply here because each p-well lies from drain to source.

Table printed by `python3 design/stack_caps.py` from `design/operating_point.toml` (operating point of the first cut, tt, 3.3 V, 27 C, high range at 0 dBm, load 118 ohm; chosen values as drawn):

| Device | Gate | Low-frequency rule (fF) | Published rule at 2.45 GHz (fF) | Solved for this stack (fF) | Chosen (fF) | fT (GHz) | f/fT |
|---|---|---|---|---|---|---|---|
| M1 | driven | - | - | - | - | 7.90 | 0.310 |
| M2 | C2 | 4510.4 | 4540.8 | no root | 4500.0 | 7.07 | 0.346 |
| M3 | C3 | 391.4 | 394.0 | 557.5 | 467.0 | 9.38 | 0.261 |

| Device | n | Equation (19) (fF) | Stagewise (18) (fF) | P-well (fF) | Drain junction (fF) | External needed (fF) | In circuit (fF) | Note |
|---|---|---|---|---|---|---|---|---|
| M2 | 1 | 688.0 | 672.7 | 438.0 | 57.0 | 177.7 | 0.0 |  |
| M3 | 2 | 1095.1 | 1248.9 | 438.0 | 57.0 | 753.9 | 0.0 |  |

The columns are:

- Low-frequency rule: equation (6) of reference 1.
- Published rule: the root of equation (4) at 2.45 GHz, which is what equation (5) solves.
- Solved for this stack: the nodal model above. "no root" means that no gate capacitor gives the wanted conductance, and the script then exits with an error.
- Chosen: the capacitor as drawn. It was set on the extracted core, whose wells are not connected as this model assumes (see As built above).
- Equation (19): n((Cgs + Cgd)/(gm Ropt) + Cgd) with the device's own figures, n = 1 for M2 and 2 for M3.
- Stagewise (18): the required total drain-source capacitance, from M1 up.
- External needed: the stagewise total less the p-well and drain junction, never below zero.

Several things in this table are open:

- gm is the magnitude of the fundamental channel current over the fundamental gate-source voltage with the drain held at DC (30.0 mS for M2, 42.3 mS for M3). M2's is low because its mean VGS in the first cut is only 0.86 V. With its 0.5 pF from drain to source, M2 then cannot present 1/Ropt (25.4 mS) to M1 at 2.45 GHz with any C2. Its input conductance saturates near 23.8 mS, while without the drain-source capacitance it would reach 29 mS. M2 needs more gm (more VGS or more width) before C2 can be sized.
- The channel current lags the gate-source voltage by 22 to 23 degrees at 2.45 GHz (gate resistance of 36 ohm in the kit's model for ng = 40). None of the rules includes it, and it is a likely part of the first cut's rotation.
- Against the architecture's expectation, M2 does need an external drain-source capacitor at this gm (178 fF), because the equation (19) share grows as gm falls.
- fT is taken with the overlap and gate-bulk capacitance included, so it is lower than the 12 to 17 GHz of the review.

## Voltage rating

The kit's process specification (SG13G2 process specification in libs.doc, section 2.4 for the HV NMOS and section 2.6 for the isolated HV NMOS) rates VGS at 3.3 V maximum at 27 C for a drawn gate length of 0.6 um or more. It gives no VGS rating for L = 0.45 um. Its parameter tables characterize the devices at W x L = 10 x 0.45 um, with a BVDSS of 5.3 V minimum and 6.1 V typical for the HV NMOS (BVDSSNHV045) and 5.2 V minimum and 6.1 V typical for the isolated HV NMOS (BVDSSNIHV045).

The stack uses L = 0.45 um, below the length for which the 3.3 V gate rating is stated. It is held to the following:

- VGS, VGD and VDS of every device below 3.3 V peak.
- Drain to bulk below 12 V (junction breakdown).
- BVDSS taken as 5.2 V minimum for M2 and M3 (isolated) and 5.3 V for M1.

The 3.3 V gate limit at L = 0.45 um is an extrapolation of the L ≥ 0.6 um rating and has no figure of its own in the document.

## References

1. Journal article on the analysis of stacked MOS power amplifiers at millimetre wave, with a frequency-dependent rule for the gate capacitors and drain-source phase compensation (a four-stack PA at 28 GHz in 28 nm bulk CMOS). Sections III.A, III.B and IV.
2. Conference paper on multi-stacked CMOS millimetre-wave power amplifiers in a triple-well process, with negative-capacitance compensation of the well parasitics (28 GHz, 28 nm). Section II, on body isolation and the bias of the well diode.
