# vco: kit model bins that abort at one corner

**Seen.** The tuning deck for band 0 at the fast corner stopped before its first time step with
"u0 at current temperature is not positive" for a bank grounding switch (nfet_01v8, w = 6, nf = 2,
l = 0.15). The same netlist ran at tt and slow. A 1200 um tail in one instance failed at every corner with
"could not find a valid modelname".

**Cause.** The kit's nfet_01v8 bin that this geometry selects has a mobility that goes negative at -40 C,
and its bins end at about 1 mm of total width.

**Fix.** The grounding switch uses one 6 um finger, and wide devices are split into instances below 1 mm.
Every MOS geometry in the oscillator was then run through an operating point at tt, slow and fast, and
all load.
