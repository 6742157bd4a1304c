# Studies outside CI

Two studies were run once on the finished circuit, with the extracted stack core and the other blocks as schematics. Neither gates CI. Each is a make target, and its configuration in `study/` includes the amplifier's own, so every row of `signoff/pa.toml` is printed at the study's corners too.

## Corner crossings

`make crossings` (run of 2026-12-22 on a clean clone of commit 38a4485, `build/crossings.log`, with `startup` run again at commit 78997fc) runs `bias_op`, `startup`, `core_op`, `gain`, `stability`, `low` and `high` at five corners that the specification's ranges allow beyond the locked five. The passives sit at the opposite corner from the transistors.

| Corner | Process | Cell (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| x_ss_cold_bcs | ss | 2.7 | -20 | bcs |
| x_ss_cold_3v6 | ss | 3.6 | -20 | bcs |
| x_ff_hot_2v7 | ff | 2.7 | 85 | wcs |
| x_ss_hot_bcs | ss | 2.7 | 85 | bcs |
| x_ff_cold_wcs | ff | 3.6 | -20 | wcs |

| Figure | Limit | x_ss_cold_bcs | x_ss_cold_3v6 | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|
| Output, high range (dBm) | at least 9 | 11.15 | 14.34 | 10.32 | 9.29 | 15.12 |
| Efficiency (%) | at least 25 | 29.8 | 33.4 | 27.3 | 22.6 | 37.1 |
| Output, low range (dBm) | at least 0 | 6.00 | 9.05 | 0.07 | 2.93 | 7.30 |
| High less low at 0 dBm (dB) | 6 to 12 | 5.14 | 5.29 | 10.24 | 6.36 | 7.82 |
| Gain step at -20 dBm (dB) | 8 to 14 | 11.44 | 11.44 | 11.39 | 11.08 | 11.69 |
| Least K | above 1 | 1.71 | 1.08 | 2.33 | 2.12 | 1.09 |
| Swing spread at 3.6 V (%) | at most 15 | 12.5 | 12.5 | 3.4 | 13.6 | 3.5 |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 3.41 | 3.41 | 2.98 | 3.44 | 2.96 |
| Idle VDS1 over VDS2 | 1.7 to 2.3 | 2.12 | 2.17 | 2.15 | 2.08 | 2.17 |
| Open range pin over low range | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias start-up (us) | at most 10 | 0.07 | 0.07 | 0.09 | 0.06 | 0.10 |

Every block works at every crossing. What the crossings show:

- The slow process with best-case passives is the hardest crossing. At 85 C the output keeps 9.29 dBm, but the efficiency falls to 22.6% against the 25% that the locked ss_hot corner meets with 25.4%. At 3.6 V the peak device voltage reaches 3.41 to 3.44 V, on the driver's cascode, against the 3.3 V rating, which every locked corner meets (at most 3.21 V). A lower rppd and a larger MIM raise the driver's swing and its cascode's share of it. These cases miss rows that the locked corners meet. They are not mended, and each stands in `signoff/pending`.
- The swing spread at 3.6 V stays at or under 13.6% at every crossing, under the 15% row, since the crest device holds the balance.
- The low range gives 0.07 dBm at ff, 85 C and 2.7 V with worst-case passives, and the high-less-low step at 0 dBm is 5.14 to 5.29 dB at ss and -20 C. Both follow from the low range's wider spread over corners, the case open at ff_cold as `range_drop`.
- `startup` stopped at x_ss_cold_bcs and x_ss_cold_3v6 near 49 us of the slow ramp, on "timestep too small" in xiso2's p-well diode. With the slow ramp's step held to 50 ns (commit 78997fc) it finishes at every crossing and every locked corner, with the same start-up times at the locked corners as before.
- `bias_op` first failed at x_ff_cold_wcs. Its power-up transient started from an operating point at full supply and then jumped to the ramp's 0 V, which the isolbox diodes could not follow. It now starts from a dead circuit (`uic`, commit 1ed1354), and a rerun of `bias_op` there, at tt and at ss_cold gave range ratios from 0.2915 to 0.2917.

## Ruggedness

`make rugged` (run of 2026-12-22 on a clean clone of commit 38a4485, `build/rugged.log`) drives the amplifier at 3.6 V into a detuned antenna and with overdrive, at tt, ff_cold and ff_hot. A wearable patch sees its antenna detuned by the body, which we take as a VSWR of 3 (reflection 0.5) at eight phases, and the radio's driver can deliver up to 6 dBm. The antenna is a series R, L and C that gives the wanted reflection at 2.45 GHz. The power figures of the bench assume 50 ohm and are not read here. The table gives the greatest peak VGS, VGD or VDS over every device of the IP. The figures before the crest device, from the run on the tree of commit 49b1196, are given after the table.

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
