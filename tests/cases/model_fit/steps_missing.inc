* No pwl source at all
vlev lev 0 dc 0.1
