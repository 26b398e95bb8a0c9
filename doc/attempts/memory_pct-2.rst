memory_pct, attempt 2
=====================

Starting point: path B at ss_hot read 0.0219 % and path A 0.0047 % on the extracted core, and the
schematic pass read 0.01999 % there. The settle bench at ss_hot showed no slow tail, and the held
samples of the gain bench bent by about -0.003 x^3, with residuals of 120 uV from a straight line.

Change: the memory fit in crest_hold/post.py carries x^2 and x^3 terms beside the input and the
previous sample, so the transfer's static bend is no longer read as memory. A test with a known
cubic bend and a known memory covers it.

Figure: 0.014 % on both paths at ss_hot from the same raw file. In the sign-off runs of this commit
the row reads 0.0024 to 0.013 % on the schematic and 0.0030 to 0.014 % on the extracted core, met
at every corner.
