# Behavioural model

The model (`model/pa_model.sv`) is real-number SystemVerilog in the envelope domain. A 2.45 GHz signal is carried as its amplitude, and every stage adds a phase. It exists for the records that transistors cannot afford: power sweeps at every corner, AM-PM, and efficiency against drive.

## Equations

Each stage maps its input amplitude x to an output amplitude and an added phase, with u = min(x, xmax)/xmax:

    y   = c1 u + c3 u^3 + c5 u^5 + c7 u^7        (volts)
    phi = p0 + p1 u + p2 u^2 + p3 u^3             (degrees)

The stages follow the signal:

| Stage | Input | Output |
|---|---|---|
| drv_high, drv_low | source EMF (0.6325 V at 0 dBm available) | g1 |
| stage1 | g1 | d1 |
| stage2 | d1 | d2 |
| stage3 | d2 | d3 |
| match | d3 | rfout |

The range pin picks drv_high or drv_low. An open pin reads low, as the on-chip pull-down makes it, and an unknown pin gives NaN outputs with `known` low. Above xmax a stage holds its last fitted value and `overdrive` is asserted. The supply currents are cubic polynomials too: the driver and bias current from VBAT against the source amplitude, and the stack's current against the amplitude at g1. Efficiency is the stack's drain efficiency, as the high bench measures it.

Output power is a_out²/(2·50 ohm). The phase of the output against the source is the sum of the five stage phases.

## Fitting

The `model` bench (`model/bench.py`) fits the model at the corner it runs at, and nothing is kept between runs. It makes three block runs from the corner's own netlists, with the drive stepped through -30, -20, -12, -8, -5, -3, -1, 0, 1, 2, 3, 5 and 7 dB of the 0 dBm level (`benches/model_steps.inc`).

- The driver with its interstage, in each range, loaded by the stack and the output match into 50 ohm (`benches/model_driver.sp`, `benches/model_driver_low.sp`).
- The stack core, driven at g1 as in the core bench and loaded by the output match (`benches/model_core.sp`). Its 0 dB level gives g1 the fundamental of the whole amplifier at 0 dBm at tt.

Each step is read over its last 8 periods, and the two halves of that window must agree within 0.1 dB (row `settled_model`). The levels from -12 to -3 dB are held longest, 8 to 10 ns, because g3's lift follows a change of drive there through the crest device and xrg3, and the steps from 0 dB up are held 5.5 to 6 ns, so the block runs stay 106 ns long. The AM-AM fit weighs relative error, so a small-signal step counts as much in dB as a compressed one. The AM-PM and supply fits are plain least squares. The three block runs and the high bench's deck run side by side, one ngspice thread each. The bench then writes `pa_coeffs.txt`, compiles the model with Icarus and sweeps both ranges from -30 to +6 dBm. It prints `error_db`, the model's output at 0 dBm less the transistors', and `ampm_deg` up to the model's 1 dB compression point.

## Accuracy

The residual of every stage at 0 dBm is under 0.31 dB (run J of the datasheet; stage 1 at ff_cold is the largest, 0.305 dB). Away from 0 dBm the fit is poorer, because over 35 dB of drive the driver first expands by about 2.6 dB and then compresses, and stage 1 compresses slowly. `make sweep-check` runs the high bench at a few input powers at tt and compares them with the model's curve from `make sweeps`.

The model's AM-PM of 16 to 40 degrees up to compression (run J) is not a fitting artefact. In the fits made before the bias terms, at tt the driver's own phase moved from 101.6 degrees at -30 dBm to 122 degrees at -7 dBm and back to 110 degrees at 0 dBm, as the growing input capacitance of M1 tunes the interstage.

The model describes the amplifier into 50 ohm at the locked corners, where the swing guard is idle: its steering takes under 1% of the driver's replica current there (row `guard_idle`), so the model has no guard. Each step's window must settle within 0.1 dB (row `settled_model`). Run J gives 0.055 to 0.075 dB, over the project's aim of 0.07 dB at three corners, because the low range's g1 still drifts after each upper step with the second ground port (design failures).

## Runs

The model sweeps table was written by `model/report.py` from the model bench runs of the datasheet's run J (CI on a clean clone of commit b4e6413), the same bench that `make sweeps` runs. At tt the high bench at eight input powers (the bench of `make sweep-check` on a clean clone of commit ebf791d, against the tt sweep of the datasheet's run I, which reads as run J's to the table's precision) reads 1.56 dB above the model at -10 dBm and 0.57 dB below it at -20 dBm, within 0.21 dB from -2 to +4 dBm, and 0.45 dB above it at +6 dBm. The datasheet gives the points.
