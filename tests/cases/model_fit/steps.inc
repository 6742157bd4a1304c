* Three levels, the first held 24 ns and each later one 8 ns after a 0.2 ns ramp
vlev lev 0 pwl(
+ 0n 0.1
+ 24n 0.1
+ 24.2n 1.0
+ 32n 1
+ 32.2n 1.122018 40n 1.122018
+ )
