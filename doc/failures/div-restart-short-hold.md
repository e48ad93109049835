# Restart deck: a release without a reference edge

**Seen.** In a scratch release deck at tt, the third release's hold and hold2 fell 0.3 ns after rst fell,
while ref was still low, and the first mux edge came 72 ps after the reference edge.

**Run.** A scratch deck of the divider with four releases 1.3 ns apart in rst (`build/div/scratch/rs`, not kept).

**Cause.** rst had been high for 1.3 ns. The release flip-flops clear on their own clock: a on the next d1 edge
after rst rises, its resample on the one after, up to about 1.5 ns. rel2 was still high when rst fell, so hold
fell at once.

**Fix.** The restart deck holds rst high 1.5 ns between releases and doc/interfaces.md asks for at least 2 ns
before rst falls; the wake sequence holds 100 ns.
