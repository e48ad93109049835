# cml_div2: I output creeps toward zero during rst

**Seen.** With a 2 x 3 um reset device in each latch, D1's I output during rst reached -0.05 V differential at
every clock crest instead of staying near -0.5 V. Q stayed clean. Run: scratch deck of D1 and D2 at tt,
2.6 GHz, 0.6 V amplitude.

**Cause.** While rst is high Q is low, so the I latch's own input asks for I high. At each crest of the clock
the sense-side clock device takes a share of the tail away from the reset device, and that share pulls in down.
The Q latch sees no such fight, since its input (I) already agrees with the reset state.

**Fix.** The reset device was widened to the clock device's width (2 x 6 um in D1), so at a crest of 1.8 V it
still takes most of the tail. During rst the I output now stays below -0.44 V at tt.
