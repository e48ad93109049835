# Wake: first count one VCO cycle long

**Seen.** rtl/echlo_pkg.sv held RELEASE_LATENCY = 3, a placeholder from before the restart measurement, so
the logic set the first count at N = 26 with no residue to 22 + 1 + 3 = 26 VCO cycles. The divider puts the
first fb edge four cycles beyond the first count, so that count lands fb one VCO cycle (385 ps) behind its
place in the locked loop. That is design review S5's failing case: with the release's own error of up to
half a cycle on top, the restart error passes the 0.42 ns that U1 allows at gain ×0.75.

**Run.** `signoff sim signoff/echlo.toml relock --corner tt --out build/h9/relock_tt`, and the same at slow
and fast. With the first count set to round(1.12 × 26) − 4 = 25 (17 in the deck, which counts 8 fewer), the
four release phases at tt read +0.9, −94.9, −194.4 and +96.5 ps against the locked place, so every first fb
edge came 29 cycles after its reference edge, within 150 ps. Taken over the four phases, fb sits 2 ps early
at tt, 88 ps late at slow and 49 ps early at fast against the count plus four cycles.

**Cause.** The catch, its resample on the next D1 edge and D2's start take four cycles beyond the count
(doc/interfaces.md), one more than the placeholder assumed.

**Fix.** RELEASE_LATENCY = 4, so FIRST_COUNT_BASE = 21. The logic bench
(`signoff sim signoff/echlo.toml logic --corner tt --out build/h9/logic`) runs with 0 failures.
