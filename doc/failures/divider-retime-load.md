# Program counter: odd ratios off by 0.08 T after the release logic went in

**Seen.** With the release flip-flops added, the div bench at tt counted every period right but the odd ratios
came out 28.931, 23.069, 25.075 and 26.921 T (period_deviation_t = 0.079, against a tolerance of 0.1).

**Run.** `signoff sim signoff/echlo.toml div --corner tt --out build/div/div_tt`, then the fb edges against
the last d1 and d1b edges in its wave: fb came 318 ps after d1 and 295 ps after d1b.

**Cause.** cka carried four flip-flop clocks (three release flip-flops and ra) and ckb three, so the d1 path
to the retiming flip-flop was 23 ps slower than the d1b path.

**Fix.** Both D1 clocks carry the same load: two flip-flops and a delay chain each, plus one flip-flop's clock
gates on ckb_s to match first on cka_s. The odd ratios now come out within 0.013 T.
