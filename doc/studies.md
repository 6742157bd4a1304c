# Studies outside CI

Two studies were run once on the finished circuit, with the extracted stack core and the other blocks as schematics. Neither gates CI. Each is a make target, and its configuration in `study/` includes the amplifier's own, so every row of `signoff/pa.toml` is printed at the study's corners too.

## Corner crossings

`make crossings` (run of 2026-12-22 at commit cafb9a2, `build/crossings.log`) runs `bias_op`, `startup`, `core_op`, `gain`, `stability`, `low` and `high` at five corners that the specification's ranges allow beyond the locked five. The passives sit at the opposite corner from the transistors.

| Corner | Process | Cell (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| x_ss_cold_bcs | ss | 2.7 | -20 | bcs |
| x_ss_cold_3v6 | ss | 3.6 | -20 | bcs |
| x_ff_hot_2v7 | ff | 2.7 | 85 | wcs |
| x_ss_hot_bcs | ss | 2.7 | 85 | bcs |
| x_ff_cold_wcs | ff | 3.6 | -20 | wcs |

| Figure | Limit | x_ss_cold_bcs | x_ss_cold_3v6 | x_ff_hot_2v7 | x_ss_hot_bcs | x_ff_cold_wcs |
|---|---|---|---|---|---|---|
| Output, high range (dBm) | at least 9 | 10.75 | 14.08 | 10.04 | 8.94 | 15.00 |
| Efficiency (%) | at least 25 | 27.7 | 32.3 | 26.0 | 21.1 | 37.2 |
| Output, low range (dBm) | at least 0 | 5.48 | 8.57 | -0.08 | 2.51 | 7.13 |
| High less low at 0 dBm (dB) | 6 to 12 | 5.27 | 5.52 | 10.12 | 6.44 | 7.87 |
| Gain step at -20 dBm (dB) | 8 to 14 | 11.41 | 11.41 | 11.39 | 11.05 | 11.69 |
| Least K | above 1 | 1.82 | 1.15 | 2.43 | 2.26 | 1.14 |
| Swing spread at 3.6 V (%) | at most 15 | 20.3 | 20.3 | 7.5 | 15.5 | 13.1 |
| Peak VGS, VGD or VDS at 3.6 V (V) | below 3.3 | 3.37 | 3.37 | 2.95 | 3.40 | 2.94 |
| Idle VDS1 over VDS2 | 1.7 to 2.3 | 2.12 | 2.17 | 2.15 | 2.08 | 2.18 |
| Open range pin over low range | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Bias start-up (us) | at most 10 | 0.07 | 0.07 | 0.09 | 0.06 | 0.10 |

Every block works at every crossing. What the crossings show:

- The slow process with best-case passives is the hardest crossing. At 85 C the output falls 0.06 dB short of 9 dBm and the efficiency to 21.1%. At 3.6 V the peak device voltage reaches 3.37 to 3.40 V and the swing spread 15.5 to 20.3%. These are the same cases that are open at the locked corners (efficiency at ss_hot, balance at ss_cold), made worse by a lower rppd and a larger MIM, and they are listed with them.
- The low range gives -0.08 dBm at ff, 85 C and 2.7 V with worst-case passives, and the high-less-low step at 0 dBm is 5.27 to 5.52 dB at ss and -20 C. Both follow from the low range's wider spread over corners, the case open at ff_cold as `range_drop`.
- `bias_op` first failed at x_ff_cold_wcs. Its power-up transient started from an operating point at full supply and then jumped to the ramp's 0 V, which the isolbox diodes could not follow. It now starts from a dead circuit (`uic`, commit 1ed1354), and a rerun of `bias_op` there, at tt and at ss_cold gave range ratios from 0.2915 to 0.2917.

## Ruggedness

`make rugged` (run of 2026-12-22, `build/rugged.log`, on the tree of commit 49b1196 with the study's source amplitude corrected) drives the amplifier at 3.6 V into a detuned antenna and with overdrive, at tt, ff_cold and ff_hot. A wearable patch sees its antenna detuned by the body, which we take as a VSWR of 3 (reflection 0.5) at eight phases, and the radio's driver can deliver up to 6 dBm. The antenna is a series R, L and C that gives the wanted reflection at 2.45 GHz. The power figures of the bench assume 50 ohm and are not read here. The table gives the greatest peak VGS, VGD or VDS over every device of the IP. An earlier run of this study drove every case 3 dB under its label (see the design failures), and its figures are replaced by these.

| Case | tt | ff_cold | ff_hot | Worst device |
|---|---|---|---|---|
| 50 ohm, 0 dBm (the high bench at 3.6 V) | 3.16 V | 3.15 V | 3.17 V | driver cascode |
| 50 ohm, +3 dBm | 3.58 V | 4.42 V | 3.45 V | M3 at tt and ff_cold, driver cascode at ff_hot |
| 50 ohm, +6 dBm | 3.91 V | 4.72 V | 3.80 V | M3 at tt and ff_cold, driver cascode at ff_hot |
| VSWR 3, 0 dBm, best phase | 3.17 V (45 deg) | 3.21 V (45 deg) | 3.17 V (45 deg) | driver cascode, M3 at ff_cold |
| VSWR 3, 0 dBm, worst phase | 6.01 V (180 deg) | 6.44 V (180 deg) | 5.07 V (180 deg) | M3 |
| VSWR 3, +3 dBm, worst of four phases | 6.39 V (180 deg) | 6.77 V (180 deg) | 5.44 V (180 deg) | M3 |

Drain to bulk stays under 6.8 V in every case, against the 12 V junction.

M3 is the device that fails ruggedness. Its VDS exceeds 3.3 V at seven of eight phases at tt and reaches 5.1 to 6.4 V at 180 degrees, which is above the isolated device's BVDSS of 5.2 V minimum at tt and ff_cold. The cause is the swing division that the 15% balance row asks for at 50 ohm. C3 is small so that d2 follows d3, and when the antenna raises the impedance at d3, the extra swing lands on M3 alone. The stack's swing spread at those phases is 22 to 60%. This is not mended in this circuit and is listed here. The natural mends are a clamp or a peak detector at d3 that lowers the drive, or a larger C3 with a different way of meeting the balance row.

Overdrive at 50 ohm raises the stress less, but at ff_cold 3 dB of overdrive already takes M3 to 4.42 V.
