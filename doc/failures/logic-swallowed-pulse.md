# Lock detector: one swallowed fb pulse does not drop lock

**Seen.** In the logic bench, after one fb pulse is swallowed in lock at N = 26.65, `locked` stays high; the
case expects it to fall. It is a listed miss of the bench.

**Run.** `signoff sim signoff/echlo.toml logic --out build/logic/logic` (case `cold_start_26_65`, model loop).

**Cause.** With a tristate PFD, a missing fb edge leaves UP high from that reference edge to the next fb edge,
which comes on time one period later. The falling edge in between samples UP high once; the fb edge then
resets the PFD, the loop takes about 1.3 pC of extra charge and stays within a fraction of a nanosecond, so
every later sample is clean. One dirty sample in 16 is below the detector's rule of 2 in 16 (R11), which is there
so that single late edges do not flap the flag. The rule and the case's expectation disagree.

**Fix.** The detector drops lock at the first dirty sample. The falling edge of the reference lies 5 ns from
the rising edge, where the locked loop's pulses (the bleed's lag, the modulator's pattern and the reset delay,
under 2.5 ns in all) have long ended, so a dirty sample is always a slip and never a late edge; the window of
R11 guarded against flapping that sampling there cannot give. The bench's case now sees lock drop at the falling
edge after the swallowed pulse (`signoff sim signoff/echlo.toml logic --out build/me/logic`).
