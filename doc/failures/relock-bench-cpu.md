# Relock bench: restart deck over the bench's CPU allowance

**Seen.** The relock bench took 319 CPU-seconds at tt, about 297 s of them in the restart deck: eight
releases, 114 ns at a 20 ps step limit, where every accepted step was the limit. The bench should take about
4 CPU-minutes a corner. A first step study in plain scratch folders suggested that 20 ps put the fb edges 25 ps
early, but those folders lacked signoff's `.spiceinit`, and without `ngbehavior=hsa` the same deck read 31 ps
later (cml-scratch-decks-behaviour.md).

**Run.** `signoff sim signoff/echlo.toml relock --corner tt --out build/h9/relock_tt0`, then scratch copies of
the restart deck with one or two releases, run with the bench's `.spiceinit` at step limits of 5, 10, 20 and
30 ps, and with first counts of 25 and 17 (`build/h9/scratch`).

**Cause.** Each release ran 37 VCO cycles (the hold, the first count of 25, the fixed latency and the margin)
at about 2.2 CPU-seconds a simulated ns, besides about 27 s to expand the kit's devices and find the
operating point.

**Fix.** The deck sweeps four release phases instead of eight, so the bound for the phases in between widens
from T_vco/8 to T_vco/4 (48 to 96 ps at 2.6 GHz). It counts 17 cycles instead of 25, with the same S. The
counter is synchronous after its first counted edge, so fb moves by exactly 8 cycles: phase 0 at tt read
-7.8 ps with either count. The judge's place moves with it. The 20 ps limit stays. Against 5 ps steps the
errors read 1 ps late at 10 ps, 5 ps late at 20 ps and 13 ps late at 30 ps at tt, and 6 ps late at 20 ps at
fast, where they matter most. 20 ps needs two thirds of the CPU of 10 ps. The bench now takes 181 s at tt, 170 s at slow and 189 s at fast, of which the restart
deck takes 118, 102 and 124 s (`build/h9/relock_tt`, `relock_slow`, `relock_fast`).
