# Lock detector: one swallowed fb pulse does not drop lock

**Seen.** In the logic bench, after one fb pulse is swallowed in lock at N = 26.65, `locked` stays high; the
case expects it to fall. It is a listed miss of the bench.

**Run.** `signoff sim signoff/echlo.toml logic --out build/logic/logic` (case `cold_start_26_65`, model loop).

**Cause.** With a tristate PFD, a missing fb edge leaves UP high from that reference edge to the next fb edge,
which comes on time one period later. The falling edge in between samples UP high once; the fb edge then
resets the PFD, the loop takes about 1.3 pC of extra charge and stays within a fraction of a nanosecond, so
every later sample is clean. One dirty sample in 16 is below the detector's rule of 2 in 16 (R11), which is there
so that single late edges do not flap the flag. The rule and the case's expectation disagree.

**Fix.** Not fixed. Either the detector drops lock on a single sample with UP or DN high for a whole period
(which needs the PFD's state, not only updn at the falling edge), or the case expects a swallowed pulse to be
seen as one dirty sample. The choice belongs to the architecture's lock rule.
