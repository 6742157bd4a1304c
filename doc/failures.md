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
