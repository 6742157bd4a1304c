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

The damping resistor across the choke and the output's stage rotation (about 40 degrees a stage at ss_hot) were what remained between the design and the row.

The row was met once the crest device (next section) took the balance off C3. C3 could then grow, which keeps g3 stiffer at the trough, where M3 carries its peak current, so M3's knee is lower. With C3 at 17.6 by 17.6 um the high bench gives 25.7% and 9.82 dBm at ss_hot (hand-edited copy of the extracted netlist, run folder of the high bench at ss_hot). The drawn circuit, with xc2b, gives 25.4% and 9.74 dBm at ss_hot (`signoff run signoff/pa.toml` at commit 6f3b558, extracted core).

## Swing balance at ss_cold and 3.6 V

The spread of the three swings at ss_cold and 3.6 V stays over the 15% row, with M3 taking the excess. Three attempts are recorded, each on the same circuit but C3:

1. C3 at 16 by 16 um (the drawn value): 20.6% at ss_cold, 13.9% at tt, and 9.45 dBm at ss_hot.
2. C3 at 15 by 15 um with 900 ohm across the choke: 15.4% at ss_cold, 9.14 dBm at ss_hot, and the low range at -0.18 dBm there.
3. C3 at 14 by 14 um: 10.0% at ss_cold, but 8.93 dBm at ss_hot and -0.33 dBm in the low range.

A five-unit ladder with g2 three fifths of the way up, tried on a hand-edited copy of the extracted netlist, gave 20.8% at ss_cold and 9.33 dBm at ss_hot, so the DC split is not the lever. A C3 that balances the stack at the cold slow corner takes the output under its rows at the hot one.

The waveforms of the core bench at ss_cold and 3.6 V gave the cause. At the drain's crest d2 stops at g3 less M3's threshold (4.06 V against g3's 4.89 V), so the rest of d3's rise lands on M3. Cold raises the threshold and the swing, and the cap corner raises C3 by 10%, so ss_cold is worst. A smaller C3 lifts g3 at the crest but also lets it fall at the trough, where M3 carries its peak current, and M3's knee then costs output at ss_hot.

The fix is a diode-connected HV nMOS from d3 to g3 (xd3), in M3's own p-well. It conducts only while d3 stands a threshold above g3, so it lifts g3 at the crest and leaves the trough to C3. On the core bench (hand-edited copies of the extracted netlist, C3 at 16 by 16 um) a 1 um device took ss_cold from 20.3% to 9.1% and a 2 um device put M2 14.1% over at ff_cold. The drawn circuit has a 2 um device with C3 at 17.6 by 17.6 um and 5 kohm from VBAT to g3 (next section). `signoff run signoff/stack_core.toml` on the extracted core gives the core row 12.1% at ss_cold, its worst corner, and 3.5 to 11.0% at the others.

## g3 settled slowly after a change of drive

With the crest device at 1.5 um and 10 kohm from VBAT to g3, the model bench's settled row missed: a step's fundamental still moved by 0.139 dB at ff_cold, 0.116 dB at tt and 0.108 dB at ff_hot (at most 0.1). The crest device adds charge to g3 at each crest and only xrg3 takes it away, so g3's mean follows a change of drive with xrg3's time constant against C3 and M3's gate, about 10 ns, while the model's steps are held 8 ns. The same circuit stopped the slow-ramp start-up bench at ss_cold with "Timestep too small" at 48.7 us, in xiso2's p-well diode. Three attempts, on copies of the tree with the extracted core:

1. 1.5 um, 10 kohm: settled 0.139 dB at ff_cold, start-up at ss_cold did not finish.
2. 1.5 um, 5 kohm: settled met, but the core row rose to 14.6% at ss_cold, since g3 now loses more of its lift between crests.
3. 2 um, 5 kohm: settled 0.098 dB at ff_cold and 0.086 dB at tt, the core row 12.1% at ss_cold, and start-up at ss_cold finished.

The drawn circuit takes the third. With xc2b added for power-up (next section), `signoff run signoff/pa.toml` at commit 6f3b558 gives 0.0995 dB at ff_cold, which is met with almost no margin and is the first figure to check after any change at g2 or g3.

The planted fault of a crest device too wide was first drawn at 5 um. Against the 2 um device and 5 kohm it left M2 at 13.8% at ff_cold and was not caught. At 10 um and 20 um the device no longer fits beside M3 and the layout stops matching, so the fault is drawn at 8 um, where the core bench puts M2 17.8% over at ff_cold (`signoff sim` of the core bench on the patched copy).

## M2 at 3.30 V at power-up

With the crest device, C3 at 17.6 um and 5 kohm to g3, `signoff run signoff/pa.toml` at commit 808df15 gave 3.301 V on the power-up row at ff_hot (at most 3.3), on M2. At 2.27 ns the cell's edge has rung VBAT up to 3.90 V, g3 follows it through C3 to 3.72 V and d2 follows g3, while C2 holds g2 at 0.14 V and M1, its gate lifted to 2.6 V through the interstage, holds d1 at ground. Hand-edited copies of the extracted netlist at ff_hot (`signoff sim` of the power-up bench) gave 3.252 V with 10 kohm to g3, 3.301 V without the crest device and 3.282 V with C3 at 16 um, so the larger C3 and the faster g3 both add to it. Returning a quarter of C2 to VBAT instead of ground lifts g2 with the cell and gave 3.181 V, with 9.73 dBm and 25.4% at ss_hot and K of 1.050 at ff_cold on the same copies. C2 is now drawn as 55 by 42 um to ground and 55 by 13 um to VBAT (xc2b).

## Start-up at the slow cold crossings

`make crossings` on a clean clone of commit 38a4485 stopped the start-up bench at x_ss_cold_bcs and x_ss_cold_3v6 near 49 us of the slow ramp, on "timestep too small" in xiso2's p-well diode, the same failure that the circuit with 10 kohm to g3 showed at ss_cold. On copies of the bench, a 1 Tohm shunt on every node moved the stop to 37.6 us at x_ss_cold_3v6 and a gmin of 1e-11 changed nothing, while a maximum step of 50 ns instead of 200 ns let both finish. The slow ramp now steps at most 50 ns, and the start-up times at the five locked corners are unchanged (`signoff sim` of the start-up bench).

## High less low range at ff_cold

At ff_cold the high range saturates at 14.36 dBm from the 3.6 V cell while the low range (9.09 dBm) does not, so the step at 0 dBm shrinks to 5.27 dB against the project's 6 dB. The low range spreads 8.95 dB over the corners. The model bench's block runs of run A (the datasheet's run) split it: g1's swing in the low range at 0 dBm is 0.347 V at ss_hot and 0.536 V at ff_cold (3.8 dB), and the stack's small-signal gain differs by 5.1 dB between the two corners. The rows leave the low range 8.36 dB between ss_hot's 0 dBm and ff_cold's 14.36 less 6 dB. Three attempts are recorded, each run with the low bench at ss_hot and ff_cold on the extracted core:

1. The always-on units' input MIM at 12 by 12 um instead of 14 by 14 um: 5.98 dB at ff_cold, and the low range at ss_hot falls to -0.69 dBm.
2. The output's series MIM at 23.5 by 23.5 um (a lower load, so the high range saturates higher): 5.67 dB at ff_cold, and the low range at ss_hot falls to -0.27 dBm.
3. Both, with the input MIM at 13 by 13 um: 6.01 dB at ff_cold, and the low range at ss_hot falls to -0.65 dBm.

Every change that widens the step at ff_cold takes the low range under the specification's 0 dBm at ss_hot, so the row stays open at 5.27 dB. The crest device and the larger C3 raise both ranges at ff_cold, and `signoff run signoff/pa.toml` at commit 6f3b558 gives 5.13 dB there (14.51 and 9.39 dBm), with the low range at 0.28 dBm at ss_hot.

## C3 at the rule's value

With the crest device in place, C3 was raised to 19.2 by 19.2 um (0.56 pF), the value `design/stack_caps.py` solves for this stack. The high bench gave 10.08 dBm and 27.0% at ss_hot, but the stability bench gave K of 0.96 at ff_cold, 2.37 GHz, where it had been 1.12. The extra gain at the fast cold corner is the cause, because a stiffer g3 raises the stack's small-signal gain. On hand-edited copies of the extracted netlist K was 1.05 at 17.6 um and 1.01 at 18.4 um, with 25.7% and 26.4% at ss_hot. The drawn C3 is 17.6 by 17.6 um.

## M3 under a detuned antenna

The ruggedness study puts 5.1 to 6.4 V across M3 at a VSWR of 3 and 180 degrees, at 3.6 V and 0 dBm. The small C3 that the balance row needs lets d2 follow d3, so extra swing at d3 lands on M3. It is not mended, and it is recorded with its figures in the studies.

## Study drive was 3 dB low

The ruggedness deck set its source to 2·sqrt(0.05·P) volts for P milliwatts, which is the amplitude into a matched 50 ohm load and not the source's EMF. Every case ran 3 dB under its label, so the overdrive rows were really 0 and +3 dBm and the antenna rows -3 dBm. The EMF is 2·sqrt(0.1·P), and the study was run again. The power-sweep study shares the line, and its 0 dBm point at tt reads the high bench's 13.14 dBm.

## Stepped drive rang the interstage

The first model runs stepped the drive in 10 dB jumps with 0.2 ns edges and read each step after 8 ns. The interstage rang and g1's bias was still moving, and the fundamental at g1 changed by up to 0.26 dB between the last two windows of a step. The steps now rise in 1 ns ramps, the low levels are closer together, and the window of each step is read in two halves whose difference is a row. The worst difference in the datasheet's run is 0.089 dB, at ff_cold.

## Seventh-order fits away from 0 dBm

Over -30 to +7 dBm each stage curve spans about 35 dB of drive. The driver with its interstage first expands by 2.6 dB (M1's input capacitance grows with drive and tunes the interstage) and then compresses, and stage 1 compresses slowly over 25 dB. No odd polynomial of seven orders follows both shapes. Fixing c1 to the small-signal gain made the error at -10 dBm worse (2.9 dB on the driver, from the first stepped runs at tt). The fits weigh relative error with the steps dense near 0 dBm, which left every residual at 0 dBm under 0.25 dB and the model's output 1.4 dB under the transistors' at -10 dBm at tt. On the circuit with the crest device the largest residual at 0 dBm is 0.26 dB and the model lies 1.6 dB under the transistors at -10 dBm at tt. This is kept as a known limit of the model, and `make sweep-check` measures it.

## Planted fault ended in a crash, not a miss

The first full run with the interstage fault counted as no catch. With a tenth of the series MIM the model never compresses by 1 dB within the sweep, so the bench stopped at ss_cold and ss_hot on the compression point instead of printing its figures. The bench now takes AM-PM over the whole sweep when there is no 1 dB compression point, and says so in its output.

## Low range transient could not start

With the bias block's bootstrap capacitors in, the faulty netlist's low-range driver run at tt stopped at its first time step ("Timestep too small", node vbat) after `alter vrange dc=0`. A 1 Tohm shunt from every node to ground (`.option rshunt=1e12`) lets it start, and the low range now runs in a deck of its own with that option. The model's figures at tt did not change to four digits.

## CI over 30 minutes

The first CI run with the model bench took 30 min 34 s on 8 cores. Each corner's model bench ran its three decks one after the other, and the planted fault reran them at every corner. The four decks now run side by side, one ngspice thread each, and CI took 24 min 46 s.

## Gain followed the cell and the temperature

The high range's small-signal gain at -20 dBm spanned 10.20 dB (ss_hot) to 18.04 dB (ff_cold) in `signoff run signoff/pa.toml` at commit 6f3b558. The gain bench at tt with one cause moved at a time (`make split`, run at commit a41dd8e, extracted core) split it:

| Cause moved from tt | Gain, high range (dB) | Change (dB) |
|---|---|---|
| none (tt) | 14.66 | |
| process ss, ff | 14.67, 14.55 | +0.01, -0.11 |
| cell 2.7 V, 3.6 V | 12.89, 15.46 | -1.77, +0.80 |
| -20 C, 85 C | 15.36, 13.62 | +0.70, -1.04 |
| passives wcs, bcs | 12.81, 16.50 | -1.84, +1.84 |
| resistor alone wcs, bcs | 13.50, 15.87 | -1.15, +1.21 |
| capacitor alone wcs, bcs | 13.97, 15.30 | -0.68, +0.64 |

The constant-gm reference holds the process to 0.1 dB, but nothing held the cell or the temperature. M1 and the driver units copy their replicas with more current as their drains rise with the cell (M1's idle current rose 16% from 2.7 to 3.6 V while its replica rose 3.5%), and M1, in moderate inversion, loses gm per unit current when hot. The locked corners put the low cell, the heat and the worst-case passives together at ss_hot and the opposite at ff_cold, so every cause added. The bias now takes a cell and temperature term from both replicas (the next entries).

## Gain window, three attempts

Each attempt was judged by the high range's small-signal gain over the five corners and the five crossings. The figures marked AC come from an AC analysis at 2.45 GHz of the whole amplifier at its operating point on the extracted core (a scratch deck, 0.2 dB under the gain bench at tt); the others are gain bench runs.

1. The interstage's series MIM at 29 by 29 um, which puts the feed coil's resonance at 2.45 GHz, so the capacitor corner moves the gain by 0.2 dB instead of 1.2 dB (AC). The driver's swing at drv_out rose with it, and the high bench at 3.6 V put 3.46 V across the driver's cascode at ff_cold and ff_hot (scratch tree, `signoff sim`, high bench), over the 3.3 V rating. The MIM stays at 36 by 36 um.
2. The cell and temperature terms on the constant-gm reference as it was (in the circuit): 11.88 to 16.23 dB over the corners, 4.35 dB (run A of the datasheet, with the two ground ports). The cell's and the temperature's own shares fell to at most 0.32 and 0.16 dB a side (`make split`), but the terms are a difference of two currents that follow the resistor corner differently, so the resistor's share grew from 2.4 to 3.3 dB (`make split` before and after) and the crossings spread 6.2 dB (AC).
3. The same terms on a constant-gm core of 40 by 2 um devices, closer to weak inversion, whose current follows the resistor less (exponent 1.32 against 1.63): 4.1 dB over the corners and 4.3 dB over the crossings (AC), but 4.5 dB in the gain bench (10.79 to 15.29 dB, scratch tree). The ten times larger gates slowed the reference at power-up, and the power-up bench gave 3.55 to 3.62 V on the core's pMOS xmp1. With 0.6 pF from VBAT to nbias in the DC ratio it gave 3.34 to 3.37 V on the driver's cascode, as the mirrors then ran hard at the edge. The core stays at 4 by 2 um.

The window row's lower bound (`gain_window_low`) stays open at 11.88 dB at ss_hot. What remains is the resistor's corner, 3.3 dB at tt, which every current in the bias follows, and the capacitor's, 1.3 dB, in the interstage's tuning.

## Range step at 0 dBm on the new bias, three attempts

The range step at 0 dBm (`range_drop`) is set by large-signal behaviour. At ff_cold the high range saturates near 14.6 dBm from the 3.6 V cell, and the low range's two units drive M1 into class-AB expansion, so its output at 0 dBm is 3.4 dB over its small-signal gain. Each attempt was run with the low bench at ss_hot and ff_cold on the extracted core, with the two ground ports in place.

1. The terms as built: 5.74 dB at ff_cold (8.89 dBm in the low range), with the low range at 2.03 dBm at ss_hot.
2. A stronger cell term, xrv at 230 um (120 kohm): 6.43 dB at ff_cold and 1.35 dBm at ss_hot. At x_ff_cold_wcs (fast, 3.6 V, -20 C, worst-case passives) the term then takes most of M1's replica current, and the high range's small-signal gain falls to 3.4 dB (AC).
3. As 2, with xmk at 3.4 um so that the knee moves up: 6.04 dB at ff_cold and 1.94 dBm at ss_hot, with 7.6 dB of gain at x_ff_cold_wcs (AC).

A term strong enough to hold the step at ff_cold starves M1 at the fast cold crossing with worst-case passives, so the row stayed open at 5.74 dB. It is met with the guard in place (6.38 dB, last entry), because the guard's loading costs the high range more than the low range there.

## Output ceiling at the fast corners

The project's row of at most 13 dBm at 0 dBm (`pout_ceiling`) misses at tt (13.66 dBm), ff_cold (14.63) and ff_hot (13.63). At 0 dBm the high range at 3.6 V is within about 1 dB of saturation, so 13 dBm there needs a small-signal gain of about 13.5 dB at ff_cold. The resistor and capacitor corners alone spread the gain by 4 dB, which puts ss_hot near 9.5 dB, and the low range at ss_hot would then fall under 0 dBm. The row stays open until the gain spread from the passives is held.

## Terms pulled the replicas down at power-up

With the terms in, the power-up bench gave 3.315 V across the sixth driver mirror pMOS at ff_cold. va followed the cell through xrv while the reference, and with it xmk, had not started, so the terms took the replicas' current and held vb_drv low. A 0.49 pF MIM from va to ground delays the terms by about 80 ns, and the bench gives 3.21 V there. va is the one bias node slower than the 20 ns that the other bias feeds keep. The transient benches start from the operating point, where va has settled.

## Two ground ports

With the stack and the output match on a ground of their own (`vss_pa`, six down-bonds) and the driver, its termination and the bias on `vss` (four down-bonds), both landing on the exposed pad, the reverse gain at 2.45 GHz fell from -34 to -57 dB at tt. Each attempt below was run with the stability bench at the five corners and the crossings, extracted core:

- With the interstage on `vss`, K fell to 0.28 at ff_cold. The feed coil's tank closes through M1's input, whose source is on `vss_pa`, so its circulating current crossed both bond groups. The interstage is on `vss_pa`.
- With the damping resistor across the choke removed and nothing else changed, K was -14.3 at ff_cold and negative at seven of the ten corners and crossings, with |S22| at 1.17. `vss_pa` bounces against the board with the load's return current, while `vbat` is bonded to the board, and the feed coil took part of its AC return from `vbat` through the 16 ohm feed resistor. Splitting the bonds seven to three or eight to two made it worse (-13.9 and -27.7), and the damping resistor at 2, 3 or 5 kohm did not restore K above 1 on its own.
- More VBAT decoupling in the interstage restored K (at least 1.75 with five more 5.4 pF units), but the 1 nH bond and 38 pF then rang near 0.67 GHz at power-up, VBAT overshot to 4.74 V, and the power-up bench gave 3.78 to 3.82 V on the bias block's start-up device. A larger VBAT damper gave 3.64 to 3.72 V.
- The feed filter at 62 ohm and 21.6 pF holds K at least 1.54 at every corner and crossing, with the damping resistor removed, and keeps power-up at 3.2 V. It is in the circuit. K then depends on the paddle's return to the board: at 20 pH it is 2.01 at ff_cold and 1.72 at x_ss_cold_3v6, and at 25 pH 1.59 and 1.16 (scratch sweeps, before the bias terms).

## Model steps were still settling

`settled_model` read 0.0995 dB at ff_cold against its 0.1 dB limit. Within each step d2's amplitude settled with a tail of 3.5 to 4 ns, as g3's mean followed the change of drive through the crest device and xrg3, worst on the -8 and -5 dB steps. Slower ramps from 0 dB up made the low range's driver worse (the g1 envelope lags the source by 2 ns and overshoots by 0.1 dB, so a longer ramp only delays the decay). Longer holds from -12 to -3 dB and shorter ones from 0 dB up, with the same 106 ns, give at most 0.048 dB at every corner (model bench on the extracted core at commit 44e9328's steps).

## Model steps after the second ground port

With the two ground ports and the new feed filter, `settled_model` rose again to 0.089 dB at ff_cold (0.062 to 0.089 dB over the corners in run A of the datasheet), within its 0.1 dB row but over the 0.07 dB the project aims at. The worst record is now the low range's driver run, at g1, on the steps from -3 dB up. A run of that deck at ff_cold with every level held 20 ns (scratch copy of run A's deck) shows g1's amplitude still falling by 0.2 to 0.4 dB over the first 20 ns of each of those steps, a tail of about 10 ns. Holding the eight upper steps long enough would add about 80 ns to each block run, about three quarters of the model bench's time, which CI cannot spare. The steps are left as they are, and the aim is missed at ff_cold, ff_hot, tt and ss_cold.

## Planted fault's patch did not apply

The first CI run with the cell term's fault (`.ci/run` on a clean clone of commit a6d3fdb) ended in SIGNOFF FAIL: the patch had been cut from a work tree whose bias block carried a comment not yet committed, so its context did not match and `patch` rejected the hunk. The patch is now cut against the committed file and checked with `patch --dry-run` on a copy, and the next CI run (commit 46f6b9f) caught the fault with `gain_window_high` at 17.98 dB at ff_cold.

## Ruggedness runs at a 4 ps step

The study's decks first ran with a 4 ps maximum step. At tt, 225 degrees and 0 dBm M3's settled peak read 5.494 V against 5.542 V at 2 ps, and the first window's 6.901 V against 6.941 V. Gear integration damps the harmonics of M3's drain swing, which is a narrow pulse at the worst phase, and the loss grows with the step (5.468 V at 5 ps, 5.521 V at 3 ps). The decks use 2.5 ps, which reads within 0.011 V of 2 ps for a few percent more time than 4 ps.

## Node list lost its case in the deck

The decks first passed `save` a backquoted command, `PYTHONPATH=... python3 -m measure.saves`. ngspice lowers the case of the words of `save` and `set` before it runs the command, so python saw `pythonpath`, found no module, and the raw file held only the four fixed vectors. The measurement stopped on the first missing node. A `shell` line, which keeps its case, now writes the list to a file, and `save` reads it back with `cat`.

## Settling read on a slow decay

The first settling figure took the last period whose peak left a 0.05 V band around the settled window's peak. A test record decaying from 5 V with a time constant of 100 ns over 200 ns read settled at 180 ns, 0.28 V above where it was going, because it moved less than 0.05 V over the last 10 periods. The band must now hold for at least as long as the run took to enter it, or the run prints `settled = 0` and its length from the event.

## Fast limit at the first cycles

Into VSWR 3 at 225 degrees after a step from 50 ohm, M3 reached 6.96 V within 2 ns at tt, because g3 stays where C3 holds it and d2 cannot rise past g3 less a threshold. Each attempt below was run on a scratch copy of the extracted core with the parts added as schematic, tt, 3.6 V, 0 dBm, greatest VDS over the first 20 ns after the step:

- xd3 at 6 um with a 4 um crest device on M2: 5.40 V. At 50 ohm the stack's spread was 13.4% at ff_cold, near its 15% row, and the core's own fault (xd3 at 8 um) would no longer have been a slip.
- Three-diode clamps of 20 um from d3 to g3 and from d2 to g2: 5.00 V in the steady case, too little current within a cycle.
- Two-diode clamps of 10 and 20 um on M3 with the 4 um crest device on M2: 5.88 and 5.34 V.
- Two-diode clamps of 100 um on M3 and 60 um on M2 with a 2 um crest device on M2 (the circuit up to commit 7cd7833): 4.33 V, and 5.6 to 9.1% spread at 50 ohm. Three-diode clamps of 150 and 90 um gave 4.95 V.

## Guard's sensing loaded the interstage

The first cascode sensor had capacitive dividers on drv_out and on the cascode's source, 37 fF of load on each. The output into 50 ohm fell from 13.56 to 12.39 dBm at ss_hot and from 14.35 to 13.63 dBm at tt (scratch copy, 3.6 V). Without the cascode sensor the loss was 0.17 dB. The divider on drv_out is now 11 fF over 30 fF, and the source's side is a resistive divider held by a capacitor, so only its DC level reaches the sensor's gate: 13.18 and 14.11 dBm, a loss of 0.38 and 0.24 dB from the sensing alone, still over the 0.2 dB the guard may cost at 50 ohm.

## Guard's threshold over temperature

The sensors are pMOS that conduct near the crest of their share of the swing, so the swing at which they pass a given current follows their threshold voltage, about 0.16 V over -20 to 85 C and 0.57 V once divided by 0.28. Each attempt was judged on a scratch copy at 3.6 V, 0 dBm, with the guard idle at 50 ohm and tripping into VSWR 3 at 225 degrees:

1. A fixed threshold current of 0.4 uA from the reference: the guard tripped at 50 ohm at ff_hot, while at ss_cold it did not trip with M2 at 3.54 V.
2. A threshold current from a replica sensor held at 0.62 of a pMOS VSG taken at its zero-temperature-coefficient density (in the circuit): idle at 50 ohm at every corner tried, tripping at tt, ff_cold and ss_hot, and at ss_cold only slowly with M2 at 3.54 V.
3. The same replica at half width, which halves the threshold: the guard tripped at 50 ohm at ff_hot.

The sensors' crest conduction is soft, about a decade of current for 0.35 V of swing, so one threshold cannot lie between the normal peak and 3.3 V at every corner while the threshold itself moves with the process.

The cause of the spread was in the second attempt itself. A VSG taken from a pMOS near its zero-temperature-coefficient point carries that pMOS's threshold voltage, so at ss the replica sat further above its threshold than the sensors at the same swing, and at ff less. The threshold now comes from replica sensors held at a quarter of the cell, a fixed voltage that carries no threshold of its own, so replica and sensors share their threshold voltage and only the crest's shape is left between them. With the detector of the next entry, the sensed current over the threshold into VSWR 3 at 225 degrees reads 1.87 to 2.04 over the corners at 3.6 V (`signoff sim` of `guard_trip` on the tree of commit 390c2d5), and the steering stays under 0.03% at 50 ohm (`signoff sim` of `high`, ff_hot and ss_hot). Mended.

## Clamps' gate bars against the isolbox rings

The first drawing of the clamps and the sensing column gave 30 markers of four rules in the kit's DRC deck (`signoff run signoff/stack_core.toml --only drc` on that drawing, which was not committed). The clamps' gate bars lie above their active areas, and their thick-oxide marker came within TGO.b's 0.27 um of the active area of the isolbox's contact ring (4 markers). The isolboxes of M2 and M3 are now 0.4 um taller above their devices (17.8 um), which costs no area because the vbat rail already lay above them. The vss spine of the column also carried a Via3 array over its whole height, which overlapped the via stacks at the lower resistors' vss ends (V3.a, V3.b and M4.c1, 26 markers). The spine's Via3 now sits only where it leaves M1's source bus.

## Drain straps moved over the rings

With the clamps drawn, the extracted wiring capacitance from d3 to d2 rose from 37.0 to 43.8 fF and from d2 to d1 from 36.0 to 41.4 fF (Magic's extraction from `make layout`, commit 76b8be8 against the first drawing). The Metal3 straps that take d3 and d2 to the far clamps first ran over the p-wells, which are the stages' sources. Moved over the isolbox rings, they took only 0.15 fF off d3 to d2. With the clamps' gate poly and contacts cut out of a copy of the GDS, d3 to d2 reads 38.1 fF, so most of the rise is the poly of xc31's diode-connected gates over M3's p-well, which the clamps need. The straps stay over the rings, and the core's balance row is met with 8.35% at ss_cold (`signoff run signoff/stack_core.toml` at commit 0b06252, extracted core).

## Planted crest fault no longer caught

With the fast limit in place, `tests/faults/crest_wide.patch` (xd3 drawn and netlisted at 8 um) no longer fails `core_vds_balance`. The row reads 13.30% at ff_cold and 11.18% at ff_hot against 15% (`signoff run signoff/stack_core.toml` at commit 0b06252, extracted core), where the same patch gave 18.82% at ff_cold at commit 76b8be8 (`signoff sim signoff/stack_core.toml core` on the patched layout). The fault plants a crest device that lifts g3 so far that M2 takes the excess swing, and xd2 with M2's clamps now lifts g2 at that crest. On a copy of the fault's extracted netlist without xd2, xc21 and xc22 the row reads 21.82% at ff_cold. The patch still applies and builds, and the configuration's run fails on it. This is not mended.

## Sensors conducted backwards on their troughs

With the sensors' drains on sns, held near 0.45 V by the detector's diode, the meters on each sensor (scratch copy, tt, 3.6 V, VSWR 3 at 225 degrees) read -0.89 uA through M3's sensor and +0.48 uA through M2's: at the troughs the taps fall to about 0.1 V, under sns less a pMOS threshold, and the sensors conduct from sns into their taps. A blocking pMOS diode in each sensor's drain left -0.71 and -0.28 uA, through the diode's drain junction into its n-well. The HV nMOS diode cannot hold sns much lower, so the detector's net current at 225 degrees is only about 1.2 times the threshold at tt (the guard's trip row), and its change with the driver's bias is small.

With sns held by a voltage source (scratch copy, 3.6 V, VSWR 3 at 225 degrees), the sensors' net current was the same at 0.1 V and at 0.25 V, 5.85 and 5.81 uA at tt, and within 2% of the sum of the four sensors' drain currents. The detector now holds sns at the threshold current times two units of rppd, 0.04 to 0.14 V over the corners, through a common-gate nMOS biased by a replica on the same resistors, and det integrates the excess. Mended.

## Guard loop slower than planned

The guard's loop bench at tt and 3.6 V gives a phase margin of 138 degrees with the crossover at 60 kHz, so the loop settles in microseconds rather than the 2 us aimed at. The filter's capacitance is mostly the steering device's gate (60 um), and the detector's gain is low (previous entry).

With the integrator on det and an nMOS steering device of 10 um, det's capacitance is about 0.13 pF. At 24 fF on det the crossover reached 9.8 MHz at ff_cold with 36 degrees of margin. At 95 fF the loop bench gives 64 to 102 degrees with the crossover at 0.6 to 4.7 MHz (`signoff sim` of `guard_loop` on the tree of commit 390c2d5). The loop bench first read no margin at four corners, for two reasons. Its two held levels of det, 0.8 and 1.3 V, lay both under the settling point there, because the loop settles at its steering limit (next entry). The bench took the upper level as the stand-in, where the steering is saturated and the loop gain stays under 1. It now takes the lower level, where the steering still acts. Mended.

## Guard settles at its steering limit

Into VSWR 3 at 225 degrees at tt and the fast corners, the sensed current stays over the threshold with all of glim taken from the driver's replica, so det rises to its clamp and the loop settles at its limit. Every device is under 3.3 V there (next entry), so the limit was not raised. Three reference units are the most that leave the replica its 10 uA at ss_cold (row `guard_tripped_replica`, 19.7 uA). The first clamp, two diodes, leaked 0.8 uA from det at 1.4 V at ff_hot and stopped det there. It now has three.

## Guard settled over 3.3 V at ss_cold

A scratch deck stepped the load from 50 ohm to VSWR 3 at 225 degrees at 15 ns, 0 dBm, 3.6 V, for 500 ns on the tree of commit 390c2d5 with the extracted core. The greatest VDS of any device over the last 50 ns was 3.21 V at tt, 3.35 V at ss_cold, 3.15 V at ss_hot, 3.21 V at ff_cold and 3.14 V at ff_hot. At ss_cold the steering starts only about 200 ns after the step and the loop settles near 450 ns, because the threshold current there is 1.7 uA and the excess that charges det is small. The three attempts on the threshold are those of the entry on its temperature, and the last of them is the circuit. The case stays in `signoff/pending` as `rugged_vswr3`. `make rugged` on a clean clone of 7fb5bfc, with the step at 50 ns and 600 ns after it, reads 3.35 V at ss_cold, 3.61 V at x_ss_cold_bcs and 3.53 V at x_ss_hot_bcs, all on M2, and 3.01 to 3.23 V elsewhere.

## Power-up overstressed the integrator's feed

With the second replica feeding det, the power-up bench put 3.43 V across that replica's cascode at ss_hot and 3.32 V at ff_cold (`signoff sim` of `powerup` at 3.6 V). The replicas' gate node y lagged its 0.5 Mohm divider by about 200 ns, so the replicas ran hard while det still sat at ground. Their cascode gate also took b2, at 0.53 of the cell. y now has capacitors to the cell and to ground in the divider's ratio, and both cascodes take b4, at 0.32 of the cell. The peak stress is then 3.16 to 3.22 V over tt, ss_cold, ss_hot and ff_cold, and the worst device is a mirror pMOS of the driver's replica, as before the guard.

## M1's sensor tripped the guard at 50 ohm

With M1's sensor at 8 um, as drawn first, the guard stood fully tripped at ff_hot into 50 ohm (row `guard_idle` 123%), and `range_ratio` read 0.3095 there against 0.300, since the bias_op bench's high range lost driver current to the steering (signoff run on a clean clone of 021545e). M1's drain idles at 1.5 to 2.4 V, so its sensor's gate-source voltage sits at 0.28 of that with no swing at all, and a hot fast pMOS conducts there. At 2 um the guard is idle at ff_hot (`guard_idle` 8e-6%) and `range_ratio` reads 0.29995 (signoff sim, ff_hot). The margin on `range_ratio` at ff_hot is thin.

## Guard cost output at 50 ohm

In the CI run of 25ebdde, the first with the guard, the high range's output at ss_hot fell from 10.41 to 9.81 dBm, the low range's from 2.03 to 0.42 dBm, the efficiency from 30.7 to 25.9% and the small-signal gain from 11.88 to 9.97 dB, against the CI run of 46f6b9f. The guard's steering takes nothing at 50 ohm (`guard_idle` 0.0%), so the loss is in the parts that load the RF path: the dividers on d3, d2, d1 and drv_out, the clamps' capacitance across M3's and M2's gates, and the larger isolboxes and their wiring. Scratch runs put 0.1 to 0.2 dB of it in the core's dividers and 0.1 dB in the clamps at tt. The guard may cost 0.2 dB. Not mended. The same loss brought the range step at 0 dBm to 6.38 dB at ff_cold, so `range_drop` is met there for the first time.

## CI over 30 minutes with the guard

`.ci/run` on a clean clone of 25ebdde took 48 min 15 s on 8 cores, against 27 min 12 s before the guard. The amplifier's spec stage went from 988 to 1802 s and its faults from 434 to 762 s. The high bench's 25 runs took 875 s of wall time against 540 s and the low bench's 1444 s against 987 s, so most of the rise is in every bench's simulation of the larger core and the guard, and the guard's three benches add about 1250 processor-seconds. Nothing was cut in this run. Mended: the amplifier's RF decks now run with a 3 ps maximum step, which reads the output 0.01 to 0.05 dB lower than 2 ps in about 0.7 of the time, and the core's configuration runs beside the amplifier's. `.ci/run` on a clean clone of 768a041 took 28 min 2 s on 8 cores (`make test` 1679 s; spec stage 1251 s, faults 401 s). Shorter settling was tried on the high bench at ss_cold and rejected, because its output at 25 ns still sits 0.03 dB under its value at 45 ns, and `reltol=1e-3` with a 4 ps step moved the small-signal gain at tt by 0.13 dB.

## Cascode sensor's dividers and the range ratio

The cascode sensor's dividers on drv_out and cs draw about 30 uA of DC in both ranges, and the bias_op bench counts it as driver current, so `range_ratio` read 0.3017 at ff_cold in the CI run of 25ebdde (at most 0.300). The same dividers at ten times the resistance gave 0.2925 at ff_cold and 0.2923 at ff_hot, but `signoff sim signoff/pa.toml low --corner ss_hot` then gave the low range -1.05 dBm, against 0.42 dBm in the CI run, and the high range 9.45 against 9.81 dBm. The cause was not found in the time left, so the dividers are as in 25ebdde and the row stands open.

## Cascode sensor's divider counted as driver current

In the CI runs of 25ebdde and 390c2d5 `range_ratio` read 0.3017 at ff_cold against 0.300. The cascode sensor's resistive divider hung from drv_out, whose DC comes through the feed coil that the bias bench meters as the driver's current, so its 21 uA was counted in both ranges. Dividers ten times higher restored 0.2925 but took the low range at ss_hot to -1.05 dBm. The divider's upper resistor now returns to VBAT, which is drv_out's DC level, while the capacitors still set the tap at 2.45 GHz. `range_ratio` then reads 0.2952 at ff_cold and 0.2945 at ff_hot, and the output at ss_hot rises from 9.81 to 9.85 dBm in the high range and from 0.42 to 0.59 dBm in the low range (`signoff sim` on the tree of 390c2d5 with the change). Mended.

## Ruggedness study took three and a half hours

With the load step and the range switch run to 2 us, one run of the whole amplifier at 2.5 ps took about 40 minutes, and the cases ran one after the other, so `make rugged` needed about three and a half hours and was never run to its end on the guard. The loop settles within about 450 ns at ss_cold, the slowest corner, so both cases now run to 600 ns after the event. The four cases run side by side, and every run of the two long cases starts at once, so that no long run is left alone on the machine at the end. The steady cases stay at 45 ns.

## Fast limit at the slow cold crossing

`make crossings` on a clean clone of a9fde7a put M3 at 4.54 V over the 20 ns after the step to VSWR 3 at x_ss_cold_bcs at 3.6 V (the `detuned` bench, row `guard_fast`, at most 4.5 V), where the locked corners give 4.29 V at most. That crossing has slow devices with best-case passives, and the cause of the difference was not split. With M3's diodes at 160 um and the 5.2 nH choke, `signoff sim` of `detuned` at x_ss_cold_3v6 reads 4.51 V ("Fast limit too weak at ss_cold after the step"). Not mended. It stands in `signoff/pending` as `crossing_guard_fast`.

## Guard loop not placed at the fast cold crossing

At x_ff_cold_wcs at 3.6 V the sensed current into VSWR 3 is 1.23 times the threshold with the steering held off, but already under it at 0.8 V on det, the lower of the two levels that `guard_loop` holds. The bench then reads the loop as settling under its levels and prints no margin (0 degrees, in the same crossings run). The loop settles where the steering device is just turning on, and its margin there was not read. Not mended. It stands in `signoff/pending` as `crossing_guard_margin`.

## Load-step bench stepped before the stack settled

CI's `detuned` bench handed the output to VSWR 3 at 15 ns, before g3's and d2's means had settled at 50 ohm, and read M3 at 4.13 V at tt and 4.29 V at ss_cold over the 20 ns after the step (row `guard_fast`, at most 4.5 V). `make rugged`'s load step at 50 ns read 4.45 V at tt, 4.60 V at ss_cold and 4.50 V at ff_cold on the same circuit. The bench now steps at 50 ns as the study does, and `signoff sim` of it at ss_cold reads 4.60 V. The fast limit was resized afterwards ("Fast limit too weak at ss_cold after the step").

## KLU stopped two ruggedness runs

With `klu` among the [spice] options, two of the 200 runs of `make rugged` on a clean clone of 7fb5bfc (VSWR 3 at 0 degrees at tt and at 135 degrees at x_ss_hot_bcs, 0 dBm) stopped at their first time step ("Timestep too small", node vbat) after a singular matrix in the operating point. The same decks ran with Sparse. Every other run gave the same figures with either solver to five digits and KLU saved about a tenth of the time, which is not worth a deck that may not start, so the project runs Sparse. The two runs' figures in the studies come from the decks run again with Sparse. In `make rugged` on a clean clone of 9188c52, with Sparse, the steady run at x_ss_hot_bcs, 270 degrees, 0 dBm stopped the same way at its first time step, and ran with KLU; so the stop is not the solver's alone, and its cause was not split. Later, with CI over its 30 minutes ("CI over 30 minutes again with the resized fast limit"), both configurations took KLU again, and every deck into the detuned antenna (the `detuned` and `guard_trip` benches and the ruggedness study) chooses Sparse itself in `benches/antenna.inc`. On scratch clones of e743326, `signoff sim` of `high` at ss_hot, `bias_op` at ss_cold and `powerup` at tt read the same figures with either solver to five digits, in 0.6 to 0.95 of the time.

## Fast limit too weak at ss_cold after the step

With the step at 50 ns, M3 read 4.60 V at ss_cold after the step to VSWR 3 at 225 degrees (row `guard_fast`, at most 4.5 V). The peak falls two periods after the step. g3's mean then still sits where C3 held it at 50 ohm, so the clamps must force g3's RF swing at the crest against C3 and M3's gate, and each of M3's two 100 um diodes stood 1.7 to 2.0 V forward. Four periods after the step g3's mean has risen 0.4 V and M3 is down to 3.6 V. Wider diodes lower the peak, but their capacitance across M3 and M2 and the wider isolboxes turn the stack further back at 50 ohm and cost output and efficiency, most at ss_hot, where the efficiency row had 1 point to spare. Runs of `signoff sim` on scratch clones of 7cd7833, each with the clamps changed in the layout script and the schematic and extracted by `make layout`: `detuned` at ss_cold and x_ss_cold_3v6, and `high` at ss_hot (2.7 V, the efficiency row's corner), extracted core:

| M3's diodes (um) | M2's diodes (um) | Choke (nH) | Peak after the step, ss_cold (V) | Same, x_ss_cold_3v6 (V) | Output, ss_hot (dBm) | Efficiency, ss_hot (%) |
|---|---|---|---|---|---|---|
| 100 | 60 | 5.5 | 4.60 (M3) | | 9.84 (CI run E) | 26.0 (CI run E) |
| 140 | 60 | 5.5 | 4.38 | | 9.79 | 25.70 |
| 160 | 80 | 5.5 | 4.30 | | 9.71 | 25.15 |
| 200 | 60 | 5.5 | 4.26 (M2) | | 9.70 | 25.21 |
| 200 | 120 | 5.5 | 4.17 | 4.43 | 9.56 | 24.05 |
| 200 | 160 | 5.5 | 4.19 | 4.44 | 9.46 | 23.31 |
| 200 | 120 | 5.2 | | | 9.62 | 24.55 |
| 200 | 120 | 5.0 | | | 9.63 | 24.69 |
| 160 | 80 | 5.8 | | | 9.63 | 24.51 |
| 160 | 80 | 5.2 | | | 9.75 | 25.54 |
| 160 | 80 | 5.0 | | | 9.75 | 25.60 |
| 140 | 60 | 5.2 | 4.29 | 4.59 | 9.82 | 26.04 |
| 160 | 60 | 5.2 | 4.22 | 4.51 | 9.80 | 25.93 |

M2's diodes cost the most: from 60 to 120 um beside 200 um on M3 they took 1.2 points at ss_hot. A smaller choke re-tunes the output for the clamps' capacitance and takes the stack's rotation at ss_hot from 79 to 68 degrees at 160 and 80 um. M3's diodes at 240 and 300 um did not fit the drawn core: the wider isolbox moved a divider resistor's end off its net, and Magic's netlist no longer matched. That circuit, 160 um on M3, 60 um on M2 and a 5.2 nH choke, met `guard_fast` at the five corners with the efficiency at ss_hot where it was, but the spec stage of `signoff run signoff/pa.toml --only spec` on a clean clone of 2fa5197 failed `stability_k`: -87.7 at ss_cold and -45.9 at ss_hot, near 5 GHz in both ranges. The output's reflection there was already 0.993 at ss_cold before the change (`signoff sim` of `stability` on 7cd7833), and the diodes' capacitance from d3 to d2, across a common-gate stage, took it to 1.003. With 140 um on M3 and the 5.5 nH choke it was over 1 too, and with 140 um and 5.2 nH it read 0.999. A resistor in series with C3 damps M3's gate and with it that negative conductance, and it lets the diodes move g3 at the crest without first charging C3, so the peak after the step falls as well. Scratch clones of 2fa5197 with the resistor added to the extracted netlist and the schematic, 5.2 nH, `signoff sim` as above and `stability` at ss_cold:

| M3's diodes (um) | Resistor (ohm) | Least K, ss_cold | Greatest output reflection, ss_cold | Peak after the step, ss_cold (V) | Same, x_ss_cold_3v6 (V) | Efficiency, ss_hot (%) |
|---|---|---|---|---|---|---|
| 160 | none | -87.7 | 1.003 | 4.22 | 4.51 | 25.93 |
| 120 | 20 | 2.29 | | 4.22 | 4.59 | 26.08 |
| 160 | 20 | 2.22 | 0.984 | 4.13 | 4.40 | 25.76 |
| 140 | 30 | 2.48 | | 4.08 | 4.44 | 25.72 |
| 160 | 50 | 2.82 | 0.969 | 4.03 | 4.25 | 24.84 |

The core now has 160 um on M3, 60 um on M2, 20 ohm (`xrs3`, rppd) between g3 and C3, drawn right of C3, and the 5.2 nH choke. That is the first circuit that holds every locked corner and the slow cold crossing under 4.5 V after the step at 0 dBm. The spec stage of `signoff run signoff/pa.toml --only spec` on a clean clone of db8eef2 reads `guard_fast` 3.77 to 4.12 V over the corners and the least K 1.98 to 2.23. At ss_hot it costs 0.13 dB of output (9.71 dBm), 0.18 points of efficiency (25.82%), 0.12 dB of the low range (0.44 dBm) and 0.15 dB of small-signal gain (9.91 dB) against CI run E, so the guard's cost at 50 ohm grows further past its 0.2 dB.

## CI over 30 minutes again with the resized fast limit

`.ci/run` on a clean clone of 62c6f78 (run F) took 31 min 40 s on 8 cores, against 28 min 2 s for run E on 768a041 with the same benches. The amplifier's spec stage took 1387 s against 1251 s and its faults 489 s against 401 s. The model bench, whose fault reruns it at every corner, took 423 s a corner, and the detuned bench started last, at 1251 s into the stage. During run F the 38 runs of a `make rugged` were held stopped, so they took no processor time; whether the rise comes from the larger core and its resistor or from the machine was not split. The CI run of the same circuit on landing took 36 min 46 s. Mended: both configurations now run on KLU, with the decks into the detuned antenna on Sparse ("KLU stopped two ruggedness runs"), and the power-up bench keeps only the MOS terminals, where it wrote 0.67 GB of every node a corner. `.ci/run` on a clean clone of 81c7ce5 (run G) then took 29 min 2 s (spec stage 1284 s, faults 427 s; SIGNOFF FAIL on `guard_margin`, "Guard settles over 3.3 V under overdrive"), and on a clean clone of b399f71 (run H) 27 min 19 s (`make test` 1635 s: spec stage 1188 s, faults 426 s), SIGNOFF OPEN on both configurations. During run H the runs of a `make rugged` were held stopped. A fit of the stack from the whole amplifier's run, which would have dropped a quarter of the model bench, was tried and not taken ("The stack's model stages fitted from the whole amplifier"). The margin under 30 minutes is small, and a slower machine may still pass it.

## The stack's model stages fitted from the whole amplifier

To cut the model bench's cost, the stack's four stages were fitted from the whole amplifier's stepped run in the high range, and the core's own stepped run, one of the bench's four and as long as each driver run, was dropped. `signoff sim` of `model` on a scratch clone of e743326, extracted core: at ff_cold the two halves of a step's window then differed by 0.131 dB (row `settled_model`, at most 0.1), so the stack's nodes in the whole amplifier's run had not settled within a step, and the agreement at tt went from 0.03 to 0.19 dB, with stage 1's residual at 0 dBm at -0.20 dB. Not taken: the core keeps its own run.

## M2 over 4.5 V at +3 dBm at the slow cold crossing

With the resized fast limit, the steady case into VSWR 3 at 180 degrees and +3 dBm put M2 at 4.504 V in its first 20 ns at x_ss_cold_bcs, 3.6 V (`make rugged` on a clean clone of 657f0c0, studies). The diodes on M3 now hold M3 at that corner, and the excess moves to M2, whose 60 um diodes lift g2 against C2's 4.5 pF. Wider diodes on M2 cost efficiency at ss_hot (120 um took it 1.2 points lower, "Fast limit too weak at ss_cold after the step").

The crest device xd2 lifts g2 at one threshold above it, where the two diodes need two, and it is a single finger. Runs of `signoff sim` on scratch clones of e743326 (extracted core, each layout changed in the script and made by `make layout`): the same case of the `rugged` study bench, and `high` at ss_hot (2.7 V) and at ff_cold at 3.6 V, where the balance row is narrowest for a crest device, with the core's own `core` bench there:

| Change | M2, first 20 ns, x_ss_cold_bcs, +3 dBm, 180 degrees (V) | Output, ss_hot (dBm) | Efficiency, ss_hot (%) | Spread, ff_cold, 3.6 V (%) | Core's spread, ff_cold, 3.6 V (%) |
|---|---|---|---|---|---|
| none (xd2 2 um, diodes 60 um) | 4.504 | 9.714 | 25.82 | 6.67 (CI run F) | 7.57 |
| diodes 72 um | 4.417 | 9.682 | 25.51 | | |
| diodes 80 um | 4.364 | 9.674 | 25.46 | | |
| xd2 3 um | 4.461 | 9.713 | 25.81 | 8.68 | 9.53 |
| xd2 4 um | 4.420 | 9.712 | 25.80 | 10.07 | 10.89 |

Wider diodes cost 0.3 points at ss_hot for the same gain; their added fingers also lengthen M2's isolbox, and which of the two costs more was not split. At 70 um with seven fingers the layout did not match its schematic in Magic. xd2 at 4 um took 0.4 points more than 3 um at ff_cold at 3.6 V. Mended: xd2 is now 3 um, which leaves both balance figures at ff_cold 5.5 points or more under their 15%.

## Guard settles over 3.3 V under overdrive

At +6 dBm into 50 ohm, run to 650 ns, the loop settles within 22 to 239 ns but leaves the driver's cascode at 3.31 V at ss_hot, 3.46 V at x_ss_cold_bcs and 3.58 V at x_ss_hot_bcs, and M1 at 3.49 V at ff_cold and 3.33 V at x_ff_cold_wcs (`make rugged` on a clean clone of 657f0c0, 3.6 V). At x_ss_hot_bcs the integrator node det sat at 0.32 V once settled, far under the 1.3 V at which the steering device takes all of glim, so the loop had balanced the sensed current against its threshold with the cascode still at 3.58 V: the cascode's divider, at 0.22, set its threshold too high. Three attempts, each `signoff sim` of the study's `rugged` bench at +6 dBm into 50 ohm at 3.6 V on a scratch clone of e743326 (extracted core), and `high` at ff_hot at 3.6 V for the guard's idle:

| Change | Corner, run | Worst device over the last 10 periods (V) | Guard's idle at ff_hot (%) |
|---|---|---|---|
| none | x_ss_hot_bcs, 650 ns (the study) | cascode 3.58 | 0.035 (CI run F) |
| cascode's divider at 0.25 | x_ss_hot_bcs, 450 ns | cascode 3.49, det still rising (0.94 V at 449 ns) | 0.069 |
| M1's sensor 4 um | ff_cold, 450 ns | M1 3.488, as with 2 um | 0.077 |
| cascode's divider at 0.29 | x_ss_hot_bcs, 900 ns | cascode 3.175, under 3.3 V from about 300 ns | 0.21 |

At 0.29 det creeps on toward the steering's full scale (1.31 V at 800 ns), so the study's rule still reads the run as unsettled. M1's stress at ff_cold under overdrive is gate to drain, d1 at its crest while g1 is at its trough, and its sensor, which reads d1 against vss, does not see it. The divider at the core's 0.28 (xcbc 4.2 um, both lower resistors 18.7 um) gave phase margins of 63 to 85 degrees and trip ratios of 1.69 to 2.23 in `signoff sim` of `guard_loop` and `guard_trip` at the five corners at 3.6 V on that scratch clone, and an idle of 0.19% at ff_hot. In `.ci/run` on a clean clone of 81c7ce5, with xd2 at 3 um, `guard_margin` then read 0 at tt: into VSWR 3 the loop settled with det at 1.30 V, the steering's full scale, where its gain falls, so the loop gain stayed under 1 down to 10 kHz and the bench found no crossover. The loop would then sit at its limit into the very load it guards, so the divider is back at 0.22. Not mended. M1's gate-drain stress under overdrive would need a sensor of d1 against g1, and the cascode's a threshold that the steering can reach before its full scale. It stands in `signoff/pending` as `rugged_overdrive`.

## Guard at its steering limit with M2's 3 um crest device

With xd2 at 3 um, `signoff sim` of `guard_loop` at the five corners at 3.6 V (scratch clone of 81c7ce5 with the cascode's divider back at 0.22, extracted core) read no margin at ff_cold: into VSWR 3 at 225 degrees the loop settled with det at 1.274 V, where the steering device takes nearly all of glim's three reference units and its gain falls, so the loop gain stayed under 1 down to 10 kHz. With xd2 at 2 um (CI run F) it had settled at 0.8 V with 66 degrees. glim bounds the steering so that the tripped replica keeps at least 10 uA (row `guard_tripped_replica`). `signoff sim` of `guard_loop` and `bias_op` at the five corners on the same clone:

| glim (reference units) | Phase margin (deg) | Least tripped replica current (uA) | Greatest tripped stress (V) |
|---|---|---|---|
| 3 | 0 at ff_cold, 83 to 116 elsewhere | 19.7 (CI run F) | 2.92 (CI run F) |
| 4 | 54 to 86 | **6.75** at ss_cold | 2.93 |
| 3.5 | 76 to 91 | 13.08 at ss_cold | 2.92 |

Mended: glim is three and a half units, the last a unit of half width.


## Tripped replica under 10 uA at the fast cold crossing

`make crossings` on a clean clone of ebf791d ran `bias_op` at the crossings for the first time since glim grew to three and a half units (9188c52). With the guard tripped by 20 uA into `sns` at 3.6 V, the driver's replica keeps 9.07 uA at x_ff_cold_wcs, under the 10 uA of row `guard_tripped_replica`, and 24.3 to 49.1 uA at the other crossings. There the reference is smallest (12.7 uA, against 16.4 to 24.3 uA at the other crossings), and what its mirror gives the replica, less the terms' share and the steering's, is smallest with it; the cause was not split further. With three units the loop had settled at the steering's full scale at ff_cold ("Guard at its steering limit with M2's 3 um crest device"). Not mended: it stands in `signoff/pending` as `crossing_guard_replica`.

## CI over 30 minutes on a slower machine

`.ci/run` on a clean clone of ebf791d (run I, with the core's supply filter and the finer stability bench) took 33 min 35 s on 8 cores: the amplifier's spec stage 1531 s and its faults 444 s. To split the cause, the same command ran on a clean clone of 10e2587, whose circuit and benches are run H's, on the same machine the same evening: 34 min 17 s, spec stage 1467 s and faults 555 s, where run H had taken 27 min 19 s earlier that day. The stability runs took 200 s of the 11,700 s that the spec stage's runs took in all, and the crossings' configuration 29 s beside it. A later `.ci/run` on a clean clone of 9270373, which differs from ebf791d in its documents, pending reasons and a bench comment, read every figure of run I to the last digit and took 36 min 36 s (spec stage 1626 s, faults 528 s), so the same tree varies by 3 minutes on this machine. The rise is the machine's, and it was not mended: the margin under 30 minutes that run H left was 2 min 41 s, and the machine took that and more.

## K under 1 near 2.15 GHz at the slow cold crossings

The stability bench swept 40 points a decade and read a least K of 1.29 at x_ss_cold_bcs. Swept again at 8000 points a decade, K fell to 0.45 at 2.153 GHz there, to 0.70 at x_ss_cold_3v6 and to 0.94 at ff_hot's mismatch sample 7, and ff_cold's sample 7 read 0.67. The high range's small-signal gain peaks at 2.13 to 2.23 GHz at every corner and crossing (15.7 to 21.8 dB), and there |S22| is about 0.99. The dip is about 5% wide, and the coarse sweep's points fell either side of it. The bench now takes 1000 points a decade, which reads the same least K as 8000 to 0.001, and CI reads K at the five crossings (`signoff/pa_crossings.toml`), over ten mismatch samples at both fast corners, and with the paddle's return at 0 and 30 pH.

The loop closes through the package. C3, C2b, the ladder and M2's n-region took their AC ground from `vbat`, whose bond lands on the board, while `vss_pa` bounces with the load's return current, so the difference reached g3 and g2. Each figure below is the least K over the five corners, the five crossings and ff_hot's ten samples at 2000 points a decade, on copies of the stability bench's decks from `signoff sim` on 10e2587 (extracted core) with the one change made by hand:

| Change | Paddle 0 pH | 20 pH | 30 pH | 40 pH |
|---|---|---|---|---|
| none | -0.04 | 0.45 | | 0.24 |
| vss_pa's bonds ideal | | 3.37 (key cases) | | |
| vbat's bond ideal | | 0.03 (key cases) | | |
| C3 returned to vss_pa | | 1.51 (key cases) | | |
| C2b returned to vss_pa | | -0.63 (key cases) | | |
| interstage's VBAT decoupling removed | | -2.82 (key cases) | | |
| three more 5.4 pF units of VBAT decoupling | 1.91 | 1.88 | 1.40 | 1.01 |
| VBAT damper at 4 ohm | 0.66 | 1.30 | 0.66 (35 pH) | |
| VBAT damper at 2.7 ohm and 19.2 pF | 1.58 | 1.84 | 0.88 (35 pH) | |
| core's supply behind 16 ohm and 10.8 pF to vss_pa | 1.98 | 1.95 | 1.36 | |

The key cases are x_ss_cold_bcs, x_ss_cold_3v6, ff_hot's sample 7, ss_hot and ff_cold. More decoupling on `vbat` held K, but with three more units (27 pF) `signoff sim` of `powerup` read 3.43 to 3.48 V on the bias block's start-up device (VGD of xms1) at ff_cold, tt and ss_cold, because the cell's edge rang VBAT up to 4.36 V where it had reached 3.92 V. A stronger damper alone left K under 1 at one end of the paddle's range. C3 and C2b are in the drawn core and returned to VBAT for power-up, so they stayed. Mended: the interstage feeds the core from `vbat_core` through 16 ohm (rppd 20 by 1 um) with 10.8 pF to `vss_pa`, which follows `vss_pa` at 2.15 GHz and not the board. Its DC drop is 4 mV of the ladder's current, and `powerup` reads 3.18 to 3.23 V at the same corners. The datasheet states the paddle's return as 0 to 30 pH, and the stability bench reads both ends.

## xc2 and xc2b's lower plates under the wide-line space

The lower plates of xc2 and xc2b (Metal5, 0.6 um beyond each MIM) were drawn 0.4 um apart. That meets M5.b and M5.e, but both plates are wider than 10 um and face each other along 56 um, so M5.f asks for 0.6 um. The kit's KLayout deck, which signoff's DRC runs, reported nothing. It checks M5.f as a separation between Metal5 and its own part wider than 10 um, and that separation reads nothing where both lines are wide: two 12 um plates 0.4 um apart pass, and the same plates beside a 1 um strip fail. Mended: xc2b sits 1.8 um above xc2, so the plates are 0.6 um apart and the cell is 0.2 um taller. `layout/wide_space.py` checks M1.e, M1.f, Mn.e and Mn.f on the drawn cell in `make layout`, with a space check of the merged metal that keeps each pair beside a wide line, and the core's configuration plants the old gap as a fault that it must refuse.

## Planted layout faults lost the kit's temporary PCell files

In CI run J (a clean clone of b4e6413) the core's configuration ended in SIGNOFF FAIL, with its row met, because its build without a fault stopped, so neither planted layout fault could be judged. KLayout stopped in the kit's PCell library with `/tmp/ntap1_code_pre.py` missing. When KLayout loads the library, it writes each preprocessed module to a fixed name in the temporary folder and deletes it once loaded, and the three `make layout` runs started together. Six drawing runs started at once with the shared folder lost one, and sixteen with a folder each lost none. Mended: every make sets `TMPDIR` to a folder of its own under `build/`, and `make signoff` gives each signoff run a further one. In CI run K, on a clean clone of 9448498, both planted layout faults were caught and every figure read as in run J.
