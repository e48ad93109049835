# Program counter: odd ratios off by 30 ps

**Seen.** With the count working, odd ratios came out as 23.079 T and 28.919 T in pairs
(`signoff sim signoff/echlo.toml blk_pcount --corner tt`); the check at 0.1 T let them pass.

**Cause.** The output selected the d1 or the d1b retiming flip-flop through an AOI22. When the
d1b path was selected, the AOI22's inner pMOS node stayed tied to the output and had to be
discharged with it, so that edge came 25 ps later than the d1 path's.

**Fix.** The selection is a NAND-NAND. A plain NAND2 as the last gate still left 6 ps
(0.016 T), from the node inside its nMOS stack, so that gate has both stack orders in parallel
and either input sees the same delay. The periods now come out within 0.0008 T at tt, and the deck
holds each one to 0.03 T.
