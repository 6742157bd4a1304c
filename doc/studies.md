# Studies outside CI

Three studies were run on the finished circuit, with the extracted stack core and the other blocks as schematics. None gates CI. Each is a make target, and its configuration in `study/` includes the amplifier's own, so every row of `signoff/pa.toml` is printed at the study's corners too.

## Gain split by cause

`make split` runs the gain bench at tt with one cause moved at a time: the process, the cell voltage, the temperature, the passives together, and the resistor and the capacitor alone. It was run before the bias terms and the second ground port (run of 2026-12-22 at commit a41dd8e, with the split's configuration added to the tree) and after them (run of 2026-12-22 on a clean clone of commit c9a6136). The figures are the high range's small-signal gain at -20 dBm, extracted core.

| Cause moved from tt | Before (dB) | Change | After (dB) | Change | Remedy |
|---|---|---|---|---|---|
| none (tt) | 14.66 | | 14.34 | | |
| process ss / ff | 14.67 / 14.55 | +0.01 / -0.11 | 14.67 / 13.91 | +0.33 / -0.44 | constant-gm reference, as before |
| cell 2.7 V / 3.6 V | 12.89 / 15.46 | -1.77 / +0.80 | 14.02 / 14.38 | -0.32 / +0.03 | cell term (xrv) |
| temperature -20 C / 85 C | 15.36 / 13.62 | +0.70 / -1.04 | 14.18 / 14.24 | -0.16 / -0.10 | temperature term (xmk) |
| passives wcs / bcs | 12.81 / 16.50 | -1.84 / +1.84 | 12.05 / 16.66 | -2.29 / +2.31 | none |
| resistor alone wcs / bcs | 13.50 / 15.87 | -1.15 / +1.21 | 12.73 / 16.00 | -1.61 / +1.65 | none |
| capacitor alone wcs / bcs | 13.97 / 15.30 | -0.68 / +0.64 | 13.68 / 15.01 | -0.67 / +0.67 | none |

The cell and the temperature now move the gain by at most 0.32 dB. The terms are a difference of two currents. xrv's follows the resistor as 1/R, while xmk's and the mirrors' follow the reference, which moves faster than 1/R, so the difference amplifies the resistor's share from 1.2 to 1.6 dB a side. The terms' knee sits at a VGS, so the process now moves the gain by 0.4 dB a side where it moved it by 0.1 dB. The capacitor's share comes from the interstage's tuning and is unchanged. Over the locked corners the gain spanned 4.35 dB after them (11.88 dB at ss_hot to 16.23 dB at ff_hot, run A of the datasheet), against 7.84 dB before, and spans 5.01 dB with the swing guard (9.99 dB at ss_hot to 15.00 dB at ff_cold, run I). The project's window of 4 dB is not met, and the attempts are in the design failures.

## Corner crossings

`make crossings` runs the amplifier's benches at five corners that the specification's ranges allow beyond the locked five. The passives sit at the opposite corner from the transistors.

| Corner | Process | Cell (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| x_ss_cold_bcs | ss | 2.7 | -20 | bcs |
| x_ss_cold_3v6 | ss | 3.6 | -20 | bcs |
| x_ff_hot_2v7 | ff | 2.7 | 85 | wcs |
| x_ss_hot_bcs | ss | 2.7 | 85 | bcs |
| x_ff_cold_wcs | ff | 3.6 | -20 | wcs |

The last run is that of 2026-12-24 on a clean clone of commit ebf791d, the circuit of CI run I with the core's supply filter, extracted core: `make crossings` ran every bench of CI at the crossings but the model, the coil and the small-signal balance (`bias_op`, `startup`, `core_op`, `gain`, `stability`, `low`, `high`, `guard_trip`, `guard_loop` and `detuned`) in 1023 s on 8 cores (`build/crossings.log`). The target ends in failure, because `guard_loop` misses its row at x_ff_cold_wcs, and every bench ran. CI itself reads the stability rows at the crossings (`signoff/pa_crossings.toml`), with the same figures.

| Figure | Limit | x_ss_cold_bcs | x_ss_cold_3v6 | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|
| Output, high range (dBm) | at least 9 | 11.53 | **14.40** | 10.20 | 9.83 | **14.23** |
| Efficiency (%) | at least 25 | 33.7 | 34.7 | 27.3 | 25.6 | 32.8 |
| Output, low range (dBm) | at least 0 | 6.28 | 8.39 | 0.12 | 3.86 | 4.41 |
| High less low at 0 dBm (dB) | 6 to 12 | **5.25** | 6.01 | 10.08 | **5.97** | 9.83 |
| Small-signal gain, high range (dB) | 12.6 to 16.6 | 15.34 | 15.71 | **9.42** | 14.34 | **9.20** |
| Gain step at -20 dBm (dB) | 8 to 14 | 10.43 | 10.64 | 10.58 | 10.00 | 11.33 |
| Least K | above 1 | 2.03 | 1.99 | 2.10 | 2.05 | 2.09 |
| Least K, paddle's return at 0 or 30 pH | above 1 | 1.36 | 1.38 | 2.08 | 2.03 | 2.08 |
| Swing spread at 3.6 V (%) | at most 15 | 8.6 | 8.6 | 2.3 | 10.8 | 3.2 |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 2.97 | 2.97 | 2.98 | 3.00 | 3.02 |
| Low range current at 3.3 V, 27 C (mA) | at most 10 | 9.72 | 9.72 | 6.72 | 9.72 | 6.72 |
| Range ratio of the driver current | 0.271 to 0.300 | 0.2939 | 0.2948 | 0.2936 | 0.2947 | 0.2948 |
| Guard's steering at 50 ohm, 3.6 V (% of the replica) | at most 1 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 |
| Guard's sensed over threshold current into VSWR 3 | at least 1 | 2.95 | 2.95 | 1.34 | 2.59 | 1.11 |
| Guard loop's phase margin (deg) | at least 45 | 93 | 93 | 62 | 98 | **0** |
| Peak of any device, 20 ns after a step to VSWR 3, 3.6 V (V) | at most 4.5 | 4.46 | 4.46 | 3.53 | 4.04 | 3.80 |
| Driver replica's current, guard tripped (uA) | at least 10 | 25.3 | 25.3 | 24.3 | 49.1 | **9.07** |

The output row is also held under the project's ceiling of 13 dBm, which the two crossings at 3.6 V miss. The figures at 3.6 V and at 3.3 V and 27 C keep each crossing's process and passives, so two crossings that differ only in cell and temperature share them. Figures in bold miss their row. Start-up takes at most 0.13 us, the open range pin selects the low range, the ladder ratio is 2.02 to 2.22, and with the guard tripped by 20 uA the bias block's peak stress is at most 2.96 V.

- Against the project's aims at the crossings, output at least 9.5 dBm, efficiency at least 25% and low range at least 0.5 dBm: the output is 9.83 dBm and the efficiency 25.6% at x_ss_hot_bcs, and the low range at x_ff_hot_2v7 is 0.12 dBm, which holds the specification's 0 dBm but misses the aim.
- The least K is 1.99 at x_ss_cold_3v6, near 10 GHz. The high range's gain peaks near 2.2 GHz at every crossing, and K dips there to 2.28 and 2.33 at the slow cold crossings, and to 1.36 and 1.38 with the paddle's return at 30 pH. Before the core's supply filter, with its gate capacitors and ladder returned to `vbat` itself, that dip read 0.45 at x_ss_cold_bcs and 0.70 at x_ss_cold_3v6 on 10e2587 when swept at 8000 points a decade, where the bench's 40 points a decade had read 1.28 and 2.01 on ff56421 (design failures).
- The small-signal gain spreads 6.51 dB, from 9.20 dB at x_ff_cold_wcs to 15.71 dB at x_ss_cold_3v6, and the range step at 0 dBm misses at x_ss_cold_bcs and x_ss_hot_bcs (5.25 and 5.97 dB), the slow crossings with best-case passives at 2.7 V.
- The fast limit holds every device under 4.5 V in the 20 ns after the step at every crossing, 4.46 V at most, where it read 4.41 V before the core's supply filter (9188c52).
- The guard trips into VSWR 3 at every crossing with the steering held off, by 1.11 times the threshold at x_ff_cold_wcs at least. There the sensed current falls under the threshold before det reaches 0.8 V, the lowest held level of `guard_loop`, so the bench cannot place the loop and prints no margin.
- With the guard tripped by 20 uA into `sns` and the steering at glim's three and a half units, the driver's replica keeps 9.07 uA at x_ff_cold_wcs, under the 10 uA of its row. `bias_op` last ran at the crossings on ff56421, with three units, and was not run again when glim grew on 9188c52.
- Outside any row, at each crossing's own cell and temperature and at 3.3 V and 27 C, the guard takes at most 0.03% of the replica's current at 50 ohm (`high`, 0.025% at x_ss_cold_bcs at 2.7 V and -20 C).

The guard's threshold over mismatch was read by `signoff sim signoff/pa.toml guard_trip --corner tt --samples 10 --at vdd=3.6` on a clean clone of a9fde7a: the sensed current into VSWR 3 was 1.64 to 2.30 times the threshold over the ten samples (1.95 without mismatch). It has not been read since. Each miss stands in `signoff/pending` with its figure.

## Ruggedness

A wearable patch sees its antenna detuned by the body, which we take as a VSWR of 3 (reflection 0.5) at eight phases, and the radio's driver can deliver up to 6 dBm. `make rugged` drives the amplifier at 3.6 V in five cases, each at the five corners and four of the crossings (x_ss_cold_3v6 is the same run as x_ss_cold_bcs at 3.6 V, and is left out since the run of 9188c52):

- the antenna at eight phases, 0 and +3 dBm, 45 ns from the start (`RUGGED_NS`);
- overdrive of +3 dBm into a plain 50 ohm resistor, as the high bench has, 45 ns;
- overdrive of +6 dBm into the same resistor, run to 650 ns (`RUGGED_STEP_NS`), so that the loop's settled figure is read;
- a load step from 50 ohm to the antenna at its worst phase (`RUGGED_WORST`, 180 degrees since the run of 9188c52 and 225 degrees before) at 50 ns, 0 dBm, run to 650 ns, 600 ns after the step;
- the range pin switched from low to high at 50 ns into the same antenna, 0 dBm, run to 650 ns.

The five cases run side by side, the long ones with every run at once (`LONG_JOBS`). Every deck into the antenna, the overdrive's too, runs with Sparse (`benches/antenna.inc`).

The antenna is a series R, L and C that gives the wanted reflection at 2.45 GHz. `RUGGED_CORNERS`, `RUGGED_CROSSINGS` and `JOBS` choose a subset and the parallel runs. `python3 -m measure rugged` reads each run:

| Figure | Meaning |
|---|---|
| `peak_first_v` | greatest peak VGS, VGD or VDS of any device over the 20 ns after the event (after the start in a steady case) |
| `peak_settled_v` | the same over the last 10 periods |
| `settle_ns` | time from the event until the per-period peak of every device stays within 0.05 V of its own settled peak |
| `settled` | 1, or 0 when that band is entered later than half the run after the event, and `settle_ns` then reads the run's length from the event |
| `pout_dbm` | power at 2.45 GHz delivered into the load over the last 10 periods, from the voltage and the current at rfout |
| `idd_ma` | mean supply current over the same window |

Fingers on the same nets count as one device, so Magic's 40 fingers of M3 are one line. The notes name the device and the pair behind each peak, and give both windows' peaks for every device of the core and the driver and for any other device above 2.5 V. `build/rugged.log` leads each run's lines with the case and the run's folder (corner and parameters), so the log can be tabled with grep. A run that printed no settling figure is named as failed at the end. The half-run rule is there because a decay slower than about 0.05 V in 10 periods stays inside the band over the settled window however far it still has to go.

The decks save only the drain, gate and source nets of ngspice's listing, about 35 vectors, so a device added to the amplifier is covered without an edit. A 650 ns run then writes about 80 MB. The maximum step is 2.5 ps. Gear integration damps the harmonics of M3's peaky drain swing more as the step grows, and at 4 ps the peaks read 0.05 V low. Runs of `signoff sim study/rugged.toml rugged --corner tt --samples 0 --at vdd=3.6 --at gdeg=225 --at pin_dbm=0 --at tmax=STEP` on the tree of commit 0658117, extracted core, three at a time on a shared machine:

| Maximum step | peak_first_v (V) | peak_settled_v (V) | ngspice wall time (s) |
|---|---|---|---|
| 1 ps | 6.959 | 5.559 | 126 |
| 2 ps | 6.941 | 5.542 | 71 |
| 2.5 ps | 6.933 | 5.531 | 55 |
| 3 ps | 6.914 | 5.521 | 52 |
| 4 ps | 6.901 | 5.494 | 53 |
| 5 ps | 6.892 | 5.468 | 50 |

The load step to 200 ns (`rugged_step --at tstop=200n`, same corner and commit) reads 7.049 and 5.492 V at 2.5 ps against 7.057 and 5.503 V at 2 ps, in 223 s against 265 s.

### With M2's 3 um crest device

`make rugged` ran on a clean clone of commit 9188c52, the circuit of CI run H (M2's crest device at 3 um, the guard's limit at three and a half units), extracted core, 3.6 V, with the load step and the range switch into 180 degrees. Its runs were held stopped for the 34 minutes of run H: the target took 8080 s of wall time, about 1 h 41 min of it running (`build/rugged.log`). 179 of its 180 runs ended with their figures. The steady run at x_ss_hot_bcs, 270 degrees, 0 dBm stopped at its first time step with Sparse ("Timestep too small", node vbat), as two runs had with KLU (design failures); it was run again with KLU (`signoff sim` of the same case on the same clone) and reads 3.99 V in its first 20 ns and 3.43 V over its last 10 periods, under the table's worst at that corner.

Greatest peak VGS, VGD or VDS of any device, in V, with the phase in degrees where it varies, and the device:

| Case | Window | tt | ss_cold | ss_hot | ff_cold | ff_hot | x_ss_cold | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| VSWR 3, 0 dBm, worst phase | first 20 ns | 4.06 (180, M2) | 4.18 (180, M2) | 3.91 (270, M3) | 4.07 (180, M2) | 3.82 (180, M2) | 4.34 (180, M2) | 3.53 (225, M3) | 4.04 (225, M3) | 3.95 (180, M2) |
| | last 10 periods of 45 ns | 3.56 (225, M2) | 3.64 (225, M2) | 3.41 (225, M2) | 3.72 (270, M1) | 3.38 (180, M2) | 3.94 (180, M2) | 3.10 (225, M2) | 3.70 (180, M2) | 3.38 (270, M1) |
| VSWR 3, +3 dBm, worst phase | first 20 ns | 4.20 (180, M2) | 4.38 (180, M2) | 4.07 (225, M3) | 4.20 (180, M2) | 3.98 (180, M2) | 4.46 (180, M2) | 3.80 (180, M2) | 4.18 (225, M3) | 4.14 (180, M2) |
| | last 10 periods of 45 ns | 3.77 (180, M2) | 3.89 (225, M2) | 3.67 (225, M2) | 3.95 (270, M1) | 3.57 (180, M2) | 4.12 (180, M2) | 3.36 (225, M2) | 3.90 (180, M2) | 3.74 (315, M1) |
| 50 ohm, +3 dBm | first 20 ns | 3.41 (cascode) | 3.42 (cascode) | 3.45 (cascode) | 3.41 (cascode) | 3.40 (cascode) | 3.67 (cascode) | 3.22 (cascode) | 3.70 (cascode) | 3.21 (cascode) |
| | last 10 periods of 45 ns | 2.99 (xbias.xmpc1) | 2.95 (cascode) | 3.09 (cascode) | 3.27 (M1) | 3.03 (xbias.xmpc1) | 3.16 (cascode) | 3.04 (xbias.xmpc1) | 3.32 (cascode) | 3.12 (M1) |
| 50 ohm, +6 dBm, to 650 ns | first 20 ns | 3.92 (cascode) | 3.96 (cascode) | 3.88 (cascode) | 3.98 (cascode) | 3.88 (cascode) | 4.12 (cascode) | 3.70 (cascode) | 4.06 (cascode) | 3.83 (cascode) |
| | last 10 periods | 3.19 (cascode) | 3.19 (cascode) | **3.31** (cascode) | **3.53** (M1) | 3.11 (cascode) | **3.45** (cascode) | 3.05 (xbias.xmpc1) | **3.58** (cascode) | **3.38** (M1) |
| Load step to VSWR 3 at 180 degrees | 20 ns after the step | 3.97 (M2) | 4.00 (M2) | 3.62 (M2) | 4.04 (M2) | 3.79 (M2) | 4.35 (M2) | 3.43 (M2) | 4.01 (M2) | 3.71 (M2) |
| | 550 to 600 ns after the step | 3.23 (M2) | **3.39** (M2) | 3.07 (M2) | 3.19 (M2) | 2.98 (xbias.xmpa1) | **3.44** (M2) | 3.01 (xbias.xmpc1) | 3.25 (M2) | 3.20 (M2) |
| Range switch into the same load | 20 ns after the switch | 2.85 (xbias.xmpc1) | 2.80 (xbias.xmpc1) | 2.75 (xbias.xmpu2) | 2.96 (xbias.xmpc1) | 2.93 (xbias.xmpu2) | 2.89 (xbias.xmpu2) | 2.91 (xbias.xmpc1) | 2.89 (xbias.xmpu2) | 2.95 (xbias.xmpc1) |
| | 550 to 600 ns after the switch | 3.23 (M2) | **3.51** (M2) | 3.09 (M2) | 3.19 (M2) | 2.98 (xbias.xmpa1) | **3.44** (M2) | 3.01 (xbias.xmpc1) | 3.25 (M2) | 3.21 (M2) |

x_ss_cold stands for x_ss_cold_bcs, the same run at 3.6 V as x_ss_cold_3v6. Figures in bold miss the aim: under 4.5 V from the first cycles, and under 3.3 V once the loop has settled; the steady windows of 45 ns show the fast limit alone and are not held to 3.3 V.

- **First cycles.** Every case stays under 4.5 V. The greatest is M2 at 4.46 V at x_ss_cold at +3 dBm and 180 degrees (4.504 V with the 2 um crest device on 657f0c0), and the load step to 180 degrees reads 4.35 V there.
- **After the load step.** 600 ns after the step every device is at 2.98 to 3.25 V but M2 at ss_cold (3.39 V) and x_ss_cold (3.44 V); at ss_cold, ss_hot, ff_hot and x_ss_hot_bcs the settling rule is not met, so those may still be falling. After the range switch M2 reads 3.51 V at ss_cold and 3.44 V at x_ss_cold.
- **Overdrive.** At +6 dBm into 50 ohm the loop settles within 21 to 227 ns, but over 3.3 V at five of nine corners: the driver's cascode at 3.31 V at ss_hot, 3.45 V at x_ss_cold and 3.58 V at x_ss_hot_bcs, and M1 at 3.53 V at ff_cold and 3.38 V at x_ff_cold_wcs, where its stress is gate to drain (design failures).

`rugged_first` leaves `signoff/pending`; `rugged_vswr3` and `rugged_overdrive` stay with these figures.

### With the resized fast limit

`make rugged` ran on a clean clone of commit 657f0c0, the circuit of CI run F (M3's diodes at 160 um, 20 ohm in series with C3, the 5.2 nH choke), extracted core, 3.6 V, with the +6 dBm overdrive now run to 650 ns beside the load step and the range switch. Its runs were held stopped for the 33 minutes of run F, so that the CI time was not shared: the target took 9311 s of wall time, about 2 h 2 min of it running, and every one of its 200 runs ended with its figures (`build/rugged.log`). The figures are read from each run's notes.

Greatest peak VGS, VGD or VDS of any device, in V, with the phase in degrees where it varies, and the device:

| Case | Window | tt | ss_cold | ss_hot | ff_cold | ff_hot | x_ss_cold | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| VSWR 3, 0 dBm, worst phase | first 20 ns | 4.10 (180, M2) | 4.22 (180, M2) | 3.91 (270, M3) | 4.12 (180, M2) | 3.86 (180, M2) | 4.39 (180, M2) | 3.56 (180, M2) | 4.04 (180, M2) | 3.99 (180, M2) |
| | last 10 periods of 45 ns | 3.61 | 3.70 | 3.47 | 3.70 | 3.43 | 4.00 | 3.15 | 3.75 | 3.35 |
| VSWR 3, +3 dBm, worst phase | first 20 ns | 4.24 (180, M2) | 4.42 (180, M2) | 4.07 (225, M3) | 4.25 (180, M2) | 4.03 (180, M2) | **4.50** (180, M2) | 3.84 (180, M2) | 4.20 (180, M2) | 4.19 (180, M2) |
| | last 10 periods of 45 ns | 3.83 | 3.95 | 3.72 | 3.92 | 3.63 | 4.17 | 3.41 | 3.95 | 3.71 |
| 50 ohm, +3 dBm | first 20 ns | 3.41 | 3.42 | 3.45 | 3.41 | 3.40 | 3.67 | 3.22 | 3.70 | 3.22 |
| | last 10 periods of 45 ns | 2.98 | 2.95 | 3.09 | 3.23 | 3.03 | 3.16 | 3.04 | 3.32 | 3.10 |
| 50 ohm, +6 dBm, to 650 ns | first 20 ns | 3.92 | 3.96 | 3.88 | 3.98 | 3.88 | 4.12 | 3.70 | 4.06 | 3.83 |
| | last 10 periods | 3.20 | 3.20 | **3.31** | **3.49** (M1) | 3.11 | **3.46** | 3.05 | **3.58** | **3.33** (M1) |
| Load step to VSWR 3 at 225 degrees | 20 ns after the step | 4.01 (M2) | 4.12 (M2) | 3.77 (M2) | 4.04 (M2) | 3.79 (M2) | 4.40 (M3) | 3.54 (M2) | 3.99 (M2) | 3.81 (M2) |
| | 550 to 600 ns after the step | 3.22 | **3.43** | 3.12 | 3.17 | 3.08 | **3.50** | 3.01 | **3.41** | 3.22 |
| Range switch into the same load | 20 ns after the switch | 2.87 | 2.81 | 2.77 | 2.96 | 2.93 | 2.89 | 2.92 | 2.89 | 2.96 |
| | 550 to 600 ns after the switch | 3.22 | **3.49** | 3.13 | 3.17 | 3.08 | **3.51** | 3.01 | **3.41** | 3.22 |

x_ss_cold stands for x_ss_cold_bcs and x_ss_cold_3v6, which differ only in the cell and are the same run at 3.6 V. Figures in bold miss the aim: under 4.5 V from the first cycles, and under 3.3 V once the loop has settled; the steady windows of 45 ns show the fast limit alone and are not held to 3.3 V. The overdrive's first window is the driver's cascode's everywhere.

- **First cycles.** Every case stays under 4.5 V but one: +3 dBm at 180 degrees at x_ss_cold reads 4.504 V on M2 (design failures). The load step reads 4.40 V at x_ss_cold, where the run of 7fb5bfc below read 4.92 V, and 4.12 V at ss_cold (4.60 V before). The worst device in the first window is now M2, mostly at 180 degrees. The load step stays at 225 degrees, the worst phase of the earlier study; a step to 180 degrees has not been run.
- **After the load step.** The loop brings every device to 3.01 to 3.22 V at tt, ss_hot, the fast corners and the fast crossings. M2 stays at 3.43 V at ss_cold, 3.50 V at x_ss_cold and 3.41 V at x_ss_hot_bcs after 600 ns, and at those three the settling rule is not met (the band is entered later than half the run), so they may still be falling. The range switch ends where the load step ends.
- **Overdrive.** At +6 dBm into 50 ohm the loop settles within 22 to 239 ns at every corner, but it settles over 3.3 V at five of ten: the driver's cascode at 3.31 V at ss_hot, 3.46 V at x_ss_cold and 3.58 V at x_ss_hot_bcs, and M1 at 3.49 V at ff_cold and 3.33 V at x_ff_cold_wcs. The output is then 13.9 to 15.6 dBm. The sensed currents were not read under overdrive; M1's sensor is 2 um so that it stays idle at 50 ohm at ff_hot (design failures).

Each miss stands in `signoff/pending` (`rugged_first`, `rugged_vswr3`, `rugged_overdrive`).

### With the swing guard, first run

`make rugged` ran on a clean clone of commit 7fb5bfc, extracted core, 3.6 V, in 4677 s on 8 cores (`build/rugged.log`). Two of its 160 steady runs stopped at their first time step with KLU (design failures). They were run again from their own decks with Sparse, and their figures are included below. x_ss_cold_bcs and x_ss_cold_3v6 differ only in the cell, so at 3.6 V they are the same run and are given once. The devices are named as in the netlist: M3, M2 and M1 of the core and the driver's cascode.

Greatest peak VGS, VGD or VDS of any device, in V, with its phase in degrees:

| Case | Window | tt | ss_cold | ss_hot | ff_cold | ff_hot | x_ss_cold | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| VSWR 3, 0 dBm, worst phase | first 20 ns | 4.34 (225) | **4.56** (225) | 4.32 (225) | 4.23 (180) | 4.04 (225) | **4.65** (225) | 3.94 (225) | 4.42 (225) | 4.13 (270) |
| | last 10 periods of 45 ns | 3.70 | 3.78 | 3.55 | 3.70 | 3.49 | 4.07 | 3.23 | 3.84 | 3.41 |
| VSWR 3, +3 dBm, worst phase | first 20 ns | 4.44 (225) | **4.73** (225) | 4.50 (225) | 4.39 (180) | 4.16 (180) | **4.75** (225) | 4.07 (270) | **4.55** (225) | 4.35 (225) |
| | last 10 periods of 45 ns | 3.92 | 4.03 | 3.82 | 3.88 | 3.70 | 4.26 | 3.49 | 4.05 | 3.68 |
| 50 ohm, +3 dBm | first 20 ns | 3.40 | 3.39 | 3.45 | 3.38 | 3.39 | 3.64 | 3.20 | 3.68 | 3.18 |
| | last 10 periods of 45 ns | 2.98 | 2.95 | 3.10 | 3.18 | 3.03 | 3.15 | 3.03 | 3.33 | 3.10 |
| 50 ohm, +6 dBm | first 20 ns | 3.89 | 3.93 | 3.86 | 3.95 | 3.85 | 4.09 | 3.68 | 4.04 | 3.80 |
| | last 10 periods of 45 ns | 3.22 | 3.23 | 3.33 | 3.46 | 3.25 | 3.47 | 3.06 | 3.59 | 3.32 |
| Load step to VSWR 3 at 225 degrees | 20 ns after the step | 4.45 | **4.60** | 4.19 | 4.50 | 4.14 | **4.92** | 3.74 | 4.43 | 4.25 |
| | 550 to 600 ns after the step | 3.23 | **3.35** | 3.15 | 3.23 | 3.18 | **3.61** | 3.01 | **3.53** | 3.22 |
| Range switch into the same load | 20 ns after the switch | 2.87 | 2.81 | 2.77 | 2.96 | 2.93 | 2.91 | 2.92 | 2.89 | 2.96 |
| | 550 to 600 ns after the switch | 3.23 | **3.37** | 3.16 | 3.23 | 3.18 | **3.61** | 3.01 | **3.53** | 3.22 |

Figures in bold miss the aim: under 4.5 V from the first cycles and under 3.3 V once the loop has settled. The windows of 45 ns show the fast limit alone, since the loop needs hundreds of nanoseconds, so only the long cases' last windows are held to 3.3 V.

- The first cycles are set by M3 in every detuned case, and by the driver's cascode under overdrive into 50 ohm. The fast limit holds 4.5 V at every corner but ss_cold and the slow cold crossing, where M3 reaches 4.56 to 4.92 V, and at +3 dBm at x_ss_hot_bcs (4.55 V). `make crossings`' `detuned` bench, with its step at 15 ns, had read 4.29 V at ss_cold, and the CI bench now steps at 50 ns as here (design failures).
- After the load step the loop brings every device to 3.01 to 3.23 V at tt, ss_hot, the fast corners and the fast crossings. At ss_cold and the slow crossings with best-case passives M2 stays at 3.35 to 3.61 V 600 ns after the step. The settling rule of the table above (the band entered within half the run) is met only at ff_hot, x_ff_hot_2v7 and x_ff_cold_wcs (188 to 234 ns). Elsewhere a device is still leaving its band 340 to 560 ns after the step (M2 at ss_cold, the guard's own devices at the other corners), so the figures are not final.
- The range switch needs no fast limit, because the driver's bias comes up over tens of nanoseconds, and it ends where the load step ends.
- Into the detuned load the output at 225 degrees is 8.1 to 9.6 dBm once the loop has acted, against 12.4 dBm in the steady run without the guard at tt (commit 0658117, below).
- The overdrive runs end before the loop acts, and they end over 3.3 V at six of ten corners at +6 dBm, on the driver's cascode (3.59 V at x_ss_hot_bcs) and on M1 at ff_cold (3.46 V) and x_ff_cold_wcs. No overdrive run is long enough to show the loop settled.

Each miss stands in `signoff/pending` (`rugged_first`, `rugged_vswr3`, `rugged_overdrive`, `pa:spec:guard_fast` and `crossing_guard_fast`).

### First runs before the guard

Commit 0658117, tt, 3.6 V, 225 degrees, 0 dBm, extracted core:

| Run | peak_first_v (V) | peak_settled_v (V) | settle_ns | pout_dbm | idd_ma | Wall time (s) |
|---|---|---|---|---|---|---|
| steady, 45 ns (`rugged`) | 6.933 | 5.531 | 13.6 | 12.36 | 22.19 | 60 |
| load step at 50 ns, to 200 ns (`rugged_step --at tstop=200n`) | 7.049 | 5.492 | 23.9 | 12.31 | 21.84 | 224 |

M3 sets both peaks in both runs. It settles at 5.5 V, over its 3.3 V rating and over the isolated device's BVDSS of 5.2 V minimum, so this circuit stands worse than in the earlier run below (4.92 V). Within a nanosecond of the step the means of g3 and d2 fall by 1.0 and 1.4 V, and they come back over about 5 ns (xrg3 with C3). Until then M3 holds most of the new swing, and it reaches 7.05 V 2.7 ns after the step. The steady case's first window holds the same excursion from the start (6.93 V). M2 then drifts from 4.80 to 4.74 V over 140 ns and sets the settling time, and M3 falls from 5.56 to 5.49 V with it, so the 45 ns steady runs read M3 about 0.04 V above the settled figure of a long run. The same steady case cut to 25 ns at x_ss_cold_3v6 gave M3 6.53 V and M2 5.26 V in its last 10 periods (`make rugged RUGGED_CORNERS=tt RUGGED_CROSSINGS=x_ss_cold_3v6` with the case list cut to that run, commit 0658117).

### Earlier run

`make rugged` (run of 2026-12-22 on a clean clone of commit 38a4485, `build/rugged.log`, before the bias terms and the second ground port, and not run again since) drove the amplifier at 3.6 V into a detuned antenna and with overdrive, at tt, ff_cold and ff_hot, 45 ns a run with the greatest stress read over the last 24 periods. The power figures of the bench assume 50 ohm and are not read here. The table gives the greatest peak VGS, VGD or VDS over every device of the IP. The figures before the crest device, from the run on the tree of commit 49b1196, are given after the table.

| Case | tt | ff_cold | ff_hot | Worst device |
|---|---|---|---|---|
| 50 ohm, 0 dBm (the high bench at 3.6 V, run A of the datasheet) | 3.18 V | 3.16 V | 3.19 V | driver cascode |
| 50 ohm, +3 dBm | 3.45 V | 3.95 V | 3.47 V | M3 at ff_cold, driver cascode at tt and ff_hot |
| 50 ohm, +6 dBm | 3.83 V | 4.14 V | 3.82 V | M3 at ff_cold, driver cascode at tt and ff_hot |
| VSWR 3, 0 dBm, best phase | 3.28 V (45 deg) | 3.25 V (45 deg) | 3.20 V (45 deg) | M3 at tt and ff_cold, driver cascode at ff_hot |
| VSWR 3, 0 dBm, worst phase | 4.92 V (225 deg) | 5.02 V (225 deg) | 4.45 V (225 deg) | M3 |
| VSWR 3, +3 dBm, worst of four phases | 5.04 V (270 deg) | 5.14 V (270 deg) | 4.52 V (180 deg) | M3 |

Drain to bulk stays under 5.95 V in every case, against the 12 V junction.

M3 is still the device that fails ruggedness. Its VDS exceeds 3.3 V at seven of eight phases at tt, reaches 4.92 and 5.02 V at 225 degrees at tt and ff_cold, and 5.14 V with 3 dB of overdrive at ff_cold, against the isolated device's BVDSS of 5.2 V minimum. When the antenna raises the impedance at d3, the extra swing lands on M3 unless d2 follows. The crest device lifts g3 whenever d3 stands a threshold above it, so d2 now follows part of the way, and the stress is lower than before it: the run at commit 49b1196 gave 6.01 V at tt and 6.44 V at ff_cold at 180 degrees, and 6.77 V with overdrive. Part of the stress now reaches M2, which is the worst device at 90 and 135 degrees at ff_cold (3.36 and 4.36 V). The stack's swing spread at the worst phases is still 37 to 42%. This is not mended in this circuit, and it stands in `signoff/pending`. The natural mend is a clamp or a peak detector at d3 that lowers the drive.

Overdrive at 50 ohm raises the stress less: at ff_cold 3 dB of overdrive takes M3 to 3.95 V, against 4.42 V before the crest device.
