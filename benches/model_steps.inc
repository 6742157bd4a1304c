* Drive levels of the model's stepped transients, in units of the 0 dBm amplitude, at -30, -20,
* -12, -8, -5, -3, -1, 0, 1, 2, 3, 5 and 7 dB. The first is held 10 ns and each later one 8 ns,
* reached by a 1 ns ramp so that the interstage rings less. model/bench.py reads the steps from
* this table, and measures each over its last 8 periods.
vlev lev 0 pwl(
+ 0n 0.031623
+ 10n 0.031623
+ 11n 0.100000
+ 18n 0.100000
+ 19n 0.251189
+ 26n 0.251189
+ 27n 0.398107
+ 34n 0.398107
+ 35n 0.562341
+ 42n 0.562341
+ 43n 0.707946
+ 50n 0.707946
+ 51n 0.891251
+ 58n 0.891251
+ 59n 1.000000
+ 66n 1.000000
+ 67n 1.122018
+ 74n 1.122018
+ 75n 1.258925
+ 82n 1.258925
+ 83n 1.412538
+ 90n 1.412538
+ 91n 1.778279
+ 98n 1.778279
+ 99n 2.238721
+ 106n 2.238721
+ )
