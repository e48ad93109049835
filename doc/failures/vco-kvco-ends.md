# vco: gain fell by a quarter at the ends of the control range

**Seen.** With the varactor taps at 0.6, 0.9, 1.2 and 1.5 V, band 16 at tt had a local gain of 89 MHz/V at
0.85 V but 62 MHz/V between 0.30 and 0.44 V and 57 MHz/V between 1.26 and 1.40 V: a spread of 26%
around its 77 MHz/V mean, over the 20% allowed.

**Cause.** Each segment's large-signal C-V edge is about 0.3 V wide (one sigma) and centred 0.21 V below its
tap. Taps 0.3 V apart stacked the edges in the middle of the range and left the ends to one segment each.

**Fix.** A fit of four such edges to the measured gain placed the taps at 0.40, 0.83, 1.27 and 1.71 V
(ladder ratios 9 : 10 : 10 : 10 : 2). Spreading the edges lowered the gain, so each segment grew from 80 to
100 varactor units. The next full sweep at tt kept band 16 within 11% of its mean and band 0 within 16%.
The taps moved once more for the slow corner (see the note on the gain at slow).
