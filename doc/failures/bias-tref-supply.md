# bias: the tap reference followed the supply

**Seen.** With the top-biased core, the fast corner pushed -40.6 MHz/V with the bias block on the same
supply and -14.2 MHz/V with tref alone taken from a second bias block held at 1.89 V (band 16, vmid,
-40 C). Over 1.71 to 1.89 V the tref current rose 6.6% into a 76 kOhm load.

**Run.** `build/vco2/s/iso_tref/` (scratch deck with a second bias block) and `build/vco2/s/pb3.sp`
(bias block alone, `dc` of its supply at fast, -40 C).

**Cause.** The top tap sat at 1.56 to 1.68 V, so the L = 2 um output device had 0.03 to 0.15 V at 1.71 V
and ran at the edge of saturation, where its current follows its drain voltage.

**Fix.** The output devices are L = 8 um (the current rises 1.5% over the same step) and the top tap
came down to 1.40 V at tt, 0.2 V under 1.71 V at -40 C. Pushing with the references moving is -16.1 MHz/V
at tt (bench run in vco-drift-and-pushing.md).
