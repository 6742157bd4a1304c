# Design failures

Each entry is a failure met while building the design, with its cause and the fix.

## Ground bond inductance had no effect

The IP's ground bond wire changed nothing in simulation. ngspice treats a node named `gnd` as global ground, also when it is a subcircuit port, so every block's ground was node 0 whatever the bench connected. The port is now `vss` in every block.

## Driver units crushed into triode at 2.7 V

At 2.7 V the high range gave 6.7 dBm at tt. The cascode (40 um at 2.8 mA) needed 1.25 V of VGS, which left the driver units 0.45 V of VDS with a large swing on top. The cascode is now 120 um, and the cascode gate sits at 0.727 of VBAT instead of 0.636. That also lowers the cascode's peak VDS at 3.6 V from 3.28 V to about 3.0 V.

## Too little drive for M1's gate

M1's input is lossy at 2.45 GHz (about 160 to 200 ohm in parallel with 0.6 pF, Miller effect included), so a 1.75 mA driver could not swing g1 far enough and the output stayed near 4 dBm. The driver units were widened to 20 um (3.5 mA in all) and the interstage coil raised to 9 nH.

## Supply resonance made the output reflect gain

With 1 nH of bond wire and only MIM decoupling, each supply resonated between 1.1 and 1.5 GHz, and |S22| rose to 16 dB near 1.26 GHz. A series RC of about the resonance's characteristic impedance (5.5 ohm and 19 pF on VBAT_PA, 8 ohm and 9.6 pF on VBAT) damps both.

## Ground bounce set K below 1

With 0.25 nH in series with ground, the stack's current modulated the ground of the input termination and the driver, and K fell to 0.3 near 2.37 GHz once the gain was raised. At 0.1 nH (an exposed pad with ten down-bonds) K is at least 2.2 at every corner. The package must hold ground inductance at that level. This is recorded as a bench assumption in the README.

## Published capacitor rule left M3 with extra swing

With C2 and C3 near the published rule, M3's fundamental drain-source swing was 16% above the mean at tt, and with the earlier values (2.9 pF, 0.39 pF) 29% above. The rule with body terms brings it below the mean. C2 now follows that rule and C3 sits a little above it.

## Bias reference faults

- The K-side nMOS drains of the constant-gm core went to a dangling node, so the reference ran at 2 uA. They now connect to the pMOS diode node.
- A 2 um replica of the driver unit ran up to 60% denser than the units' wide fingers at ss_cold (narrow-width effect). The replica is now one 5 um finger shared by both unit groups through a pass device.
- With 0.45 um core devices the reference current moved 20% from 2.7 to 3.6 V. The core and its mirrors use 2 um channels.
- Several nodes pulled to ground put the full cell voltage across a pMOS (3.73 V peak on the range inverter's pull-up at 3.6 V). Series rhigh drops and diode clamps hold every bias device under 3 V.
- Without its start-up path the reference stays dead in a transient while `op` still finds the live state, so start-up is judged from the supply ramps only.

## Measurement and test slips

- `pytest.approx` adds an absolute tolerance of 1e-12, so every comparison of capacitances in farads passed. The sizing tests compare with zero absolute tolerance.
- A vector made with `let` from a device current was written to the raw file as `i(idrv)`, which the gain measurement could not find. The deck sets its type to none before writing it.

## Coil Q was 12.6, not 15

The loss resistor was set at 15 times the coil's reactance, as if it were the only loss. The winding's 0.2 ohm/nH alone gives a Q of 77 at 2.45 GHz, and the two together gave 12.6. The loss resistor is now solved from the series branch's admittance so that the whole coil has Q = 15 (about 18.6 times the reactance). The `coil` bench measures Q from an AC run of three coils, and its rows (`coil_q_low`, `coil_q_high`) fail the old model at 12.55.

## Range threshold sweep lost its operating point

`bias_op` found the range pin's threshold with a DC sweep, which starts from an operating point of its own. With the first circuit that point was reached only through ngspice's transient fallback. With isolated p-wells in the stack the fallback failed too at ss_cold (timestep too small in the p-well diode), and the bench gave no figures. The pin now falls slowly from 12 us to 22 us at the end of the same transient that sets the idle state, and the threshold is read on the way down, so no second operating point is needed. The first `op` of the bench converges by dynamic gmin stepping at ss_cold, ff_cold and ff_hot, with no transient fallback at any corner.

## Power-up overstressed the driver's cascode

The power-up bench (cell connected with a 1 ns edge at 3.6 V, drive present) put 4.15 V across the driver's cascode at ff_cold. VBAT overshoots to about 3.9 V on its bond wire, drv_out follows it through the feed coil, and vcas still sat near ground behind its divider's RC. The cascode gate's 1 pF AC ground is now split between VBAT and ground in the divider's own ratio, so vcas steps with the cell. The worst device at power-up was then a bias pMOS current source, whose drain is held low for up to 90 ns while the reference starts (next entry).

## Power-up overstressed the bias block

With the cascode mended, power-up still put 3.93 to 4.04 V across the bias block's pMOS current sources. Their drains (vb_drv, vg1 and the range pull-ups) sat at ground for 50 to 90 ns while the reference started, and VBAT overshoots to 4.0 V on its bond wire. Each attempt was run with the power-up bench at ss_hot and ff_cold, 3.6 V, on the extracted core:

1. Every pMOS drain node with part of its capacitance returned to VBAT (vb_drv and vg1 in their DC ratio, 0.2 pF on each pull-up node): 3.69 and 3.63 V. xmn2's and xmp1's VDS stayed over 3.3 V for under 2 ns at the overshoot, because pbias follows VBAT while nbias is still low.
2. As 1, with 0.49 pF from pbias to ground: 3.63 and 3.44 V. The mirrors then ran hard at the edge, the driver's bias overshot, and its cascode saw 3.41 V for 59 ns.
3. As 1, with the VBAT damper's capacitor doubled: 3.78 and 3.74 V. The overshoot rose to 4.09 V.
4. As 1, with 60 fF from VBAT to nbias: 3.69 and 3.62 V. The reference started at once, but pbias still followed the edge.
5. As 4, with 96 fF from pbias to ground: 3.18 and 3.20 V, and 3.15 to 3.23 V over the five corners. The start-up settles within 0.09 us, against 0.02 us before.

The fifth is in the circuit.

## Isolbox across M3 made the output reflect gain

With each isolbox's n-region tied to its own drain, M3's 0.43 pF p-well capacitance sat from d3 to d2. A capacitance across a common-gate device whose gate is held at AC ground gives its drain a conductance of about -w^2 Cds Cd2 / gm, so d3 became a negative resistance and K fell to -229 at tt. M3's n-region is now fed from d3 through 10 kohm, so at 2.45 GHz it follows d2 and the p-well capacitance no longer spans the device. M2's n-region went to VBAT instead, which also cut M2's lag behind M1 by about 25 degrees.

## Ground bond coupled the output back to the input

Even with the isolboxes mended, K stayed near 0.2. The load's return current flows through the 0.1 nH ground bond, and the bounce reaches the input termination and the driver's sources, so S12 is about -34 dB. With 0.01 nH K rose to 7.5, which located the path. The bench's bond wire is a package assumption and was kept. K is held above 1 by a damping resistor across the choke, by putting the feed coil behind its own RC, and by less idle current in M1 and the driver.

## Extracted core had 4 dB more gain than the schematic

The first whole-amplifier runs on the extracted core gave K of -186 at tt. Two causes were found:

- Magic found 132 fF from drain to source across M2 and M3 from the interleaved strips, which carried Metal1 to Metal3. That is the same negative-conductance case as the isolbox above. The strips are now Metal1 over the device, with Metal2 only near each bus, and the coupling is 36 fF.
- The extracted core is simulated one finger at a time, with less gate resistance than the schematic's ng=40 device, so the small-signal gain was about 20 dB against 16 dB on the schematic. The values were re-tuned on the extracted core, where the same change in gain also lowered the stage rotation and gave more output at ss_hot.

## Efficiency at ss_hot

Efficiency at ss_hot (2.7 V, 85 C) stays under the 25% row. Three attempts are recorded:

1. Schematic, load near 180 ohm with the choke at 6.6 nH and C3 at 0.49 pF: 24.7%, but the swing spread at ss_cold and 3.6 V rose to 20.4%. With C3 at 0.41 pF to restore the balance, 23.4%.
2. Schematic, ten driver mirror units at the same load: 23.9% at ss_hot, while ff_hot fell to 24.8%. One more unit with the damping at 4 kohm gave 24.6%, with 25.4 mA at 3.3 V against the 25 mA row.
3. Extracted core, choke at 6.2 nH with 1.2 kohm across it: 25.9% at ss_hot, but K fell to 0.95 at ff_cold. The chosen values (5.5 nH, 1 kohm) keep K at 1.09 there and give 24.0%.

The damping resistor across the choke and the output's stage rotation (about 40 degrees a stage at ss_hot) are what remain between the design and the row.

## Swing balance at ss_cold and 3.6 V

The spread of the three swings at ss_cold and 3.6 V stays over the 15% row, with M3 taking the excess. Three attempts are recorded, each on the same circuit but C3:

1. C3 at 16 by 16 um (the drawn value): 20.6% at ss_cold, 13.9% at tt, and 9.45 dBm at ss_hot.
2. C3 at 15 by 15 um with 900 ohm across the choke: 15.4% at ss_cold, 9.14 dBm at ss_hot, and the low range at -0.18 dBm there.
3. C3 at 14 by 14 um: 10.0% at ss_cold, but 8.93 dBm at ss_hot and -0.33 dBm in the low range.

A five-unit ladder with g2 three fifths of the way up, tried on a hand-edited copy of the extracted netlist, gave 20.8% at ss_cold and 9.33 dBm at ss_hot, so the DC split is not the lever. A C3 that balances the stack at the cold slow corner takes the output under its rows at the hot one, so the balance stays open.

## High less low range at ff_cold

At ff_cold the high range saturates at 14.36 dBm from the 3.6 V cell while the low range (9.09 dBm) does not, so the step at 0 dBm shrinks to 5.27 dB against the project's 6 dB. The low range spreads 8.95 dB over the corners. The model bench's block runs of run A (the datasheet's run) split it: g1's swing in the low range at 0 dBm is 0.347 V at ss_hot and 0.536 V at ff_cold (3.8 dB), and the stack's small-signal gain differs by 5.1 dB between the two corners. The rows leave the low range 8.36 dB between ss_hot's 0 dBm and ff_cold's 14.36 less 6 dB. Three attempts are recorded, each run with the low bench at ss_hot and ff_cold on the extracted core:

1. The always-on units' input MIM at 12 by 12 um instead of 14 by 14 um: 5.98 dB at ff_cold, and the low range at ss_hot falls to -0.69 dBm.
2. The output's series MIM at 23.5 by 23.5 um (a lower load, so the high range saturates higher): 5.67 dB at ff_cold, and the low range at ss_hot falls to -0.27 dBm.
3. Both, with the input MIM at 13 by 13 um: 6.01 dB at ff_cold, and the low range at ss_hot falls to -0.65 dBm.

Every change that widens the step at ff_cold takes the low range under the specification's 0 dBm at ss_hot, so the row stays open at 5.27 dB.

## M3 under a detuned antenna

The ruggedness study puts 5.1 to 6.4 V across M3 at a VSWR of 3 and 180 degrees, at 3.6 V and 0 dBm. The small C3 that the balance row needs lets d2 follow d3, so extra swing at d3 lands on M3. It is not mended, and it is recorded with its figures in the studies.

## Study drive was 3 dB low

The ruggedness deck set its source to 2·sqrt(0.05·P) volts for P milliwatts, which is the amplitude into a matched 50 ohm load and not the source's EMF. Every case ran 3 dB under its label, so the overdrive rows were really 0 and +3 dBm and the antenna rows -3 dBm. The EMF is 2·sqrt(0.1·P), and the study was run again. The power-sweep study shares the line, and its 0 dBm point at tt reads the high bench's 13.14 dBm.

## Stepped drive rang the interstage

The first model runs stepped the drive in 10 dB jumps with 0.2 ns edges and read each step after 8 ns. The interstage rang and g1's bias was still moving, and the fundamental at g1 changed by up to 0.26 dB between the last two windows of a step. The steps now rise in 1 ns ramps, the low levels are closer together, and the window of each step is read in two halves whose difference is a row. The worst difference in the datasheet's run is 0.089 dB, at ff_cold.

## Seventh-order fits away from 0 dBm

Over -30 to +7 dBm each stage curve spans about 35 dB of drive. The driver with its interstage first expands by 2.6 dB (M1's input capacitance grows with drive and tunes the interstage) and then compresses, and stage 1 compresses slowly over 25 dB. No odd polynomial of seven orders follows both shapes. Fixing c1 to the small-signal gain made the error at -10 dBm worse (2.9 dB on the driver, from the first stepped runs at tt). The fits weigh relative error with the steps dense near 0 dBm, which leaves every residual at 0 dBm under 0.25 dB and the model's output 1.4 dB under the transistors' at -10 dBm at tt. This is kept as a known limit of the model, and `make sweep-check` measures it.

## Planted fault ended in a crash, not a miss

The first full run with the interstage fault counted as no catch. With a tenth of the series MIM the model never compresses by 1 dB within the sweep, so the bench stopped at ss_cold and ss_hot on the compression point instead of printing its figures. The bench now takes AM-PM over the whole sweep when there is no 1 dB compression point, and says so in its output.

## Low range transient could not start

With the bias block's bootstrap capacitors in, the faulty netlist's low-range driver run at tt stopped at its first time step ("Timestep too small", node vbat) after `alter vrange dc=0`. A 1 Tohm shunt from every node to ground (`.option rshunt=1e12`) lets it start, and the low range now runs in a deck of its own with that option. The model's figures at tt did not change to four digits.

## CI over 30 minutes

The first CI run with the model bench took 30 min 34 s on 8 cores. Each corner's model bench ran its three decks one after the other, and the planted fault reran them at every corner. The four decks now run side by side, one ngspice thread each, and CI took 24 min 46 s.
