# Restart deck: time step collapse at a source corner

**Seen.** The restart deck stopped at slow with "Timestep too small; time = 7.1565e-08, timestep = 2.5e-23:
trouble with node vref#branch", at a corner of the PWL source behind rst (71565p). At tt the same deck ran
through. With reltol 3e-3 the stop came at 71.265 ns at tt and slow alike, at another corner of the same sources.

**Run.** `benches/relock/restart.py` through a scratch wrapper with the corner's model files
(`build/div/rst/c_slow`), then copies of its deck cut at 73 ns: default tolerances, reltol 3e-3, minbreak 1e-13,
the corner moved by 7 ps, and method=gear.

**Cause.** The collapse sits exactly on a source breakpoint in the middle of the counter's activity; moving
that corner by 7 ps or switching to gear let the run through. We did not trace it inside ngspice's breakpoint
handling; rounding the corners to whole picoseconds, which helped the block decks (divider-deck-breakpoint.md),
did not help here.

**Fix.** rst and ref come from B sources that sum tanh steps (15 ps time constant) into kit inverters, which
set no breakpoints. The deck keeps trap and the default tolerances; reltol 3e-3 is not used in any divider deck.

With those sources the deck runs through at tt, slow and fast (relock bench, `build/h9/relock_*`).
