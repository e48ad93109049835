# vco: gain fell off above 1.1 V at the slow corner

**Seen.** The tuning sweep at slow (ss, 1.71 V, 125 C) gave band 16 a local gain of 67 MHz/V up to 1.0 V,
then 53 and 39 MHz/V between 1.125 and 1.4 V: a spread of 37% around its 62 MHz/V mean (38% on band 0).
At tt the same netlist stayed within 16%.

**Cause.** A fit of four Gaussian edges to the measured gain put the segments' edges 0.46 V under their
taps at slow, against 0.31 V at tt, and the ladder scales the taps with vdd. The top tap (0.95 vdd) sat at
1.62 V, so its edge was centred near 1.16 V and nothing was left to tune above it.

**Fix.** The top tap is now vdd itself, through the park switch, and the others sit at 0.72, 0.43 and 0.15
of vdd. The same fit put this arrangement at 25% for slow and 9% for tt. The wider spacing lowers the
gain, so each segment grew to 114 units. The full sweeps now put bands 0, 16 and 31 within 5.7% at tt, and
within 14 to 24% at slow (band 16 at 19.8%, band 0 at 24.3%).
