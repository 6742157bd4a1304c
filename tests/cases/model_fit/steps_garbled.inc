* A value that is no number
vlev lev 0 pwl(0n 0.1 24n 0.1x 24.2n 1 32n 1)
