* A value is missing from the last pair
vlev lev 0 pwl(0n 0.1 24n 0.1 24.2n)
