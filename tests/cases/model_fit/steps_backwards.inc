* Time runs backwards at the third point
vlev lev 0 pwl(0n 0.1 24n 0.1 20n 1 32n 1)
