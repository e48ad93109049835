# Program counter: delay chain nodes shorted to the S input

**Seen.** After the release's sampling clocks were delayed, the restart error at slow alternated by about a
VCO cycle from one release phase to the next (−220, +116, +453, +20 ps ...), and at fast the same. A
scratch release deck showed ckb_s stuck at vdd and b never catching.

**Run.** `benches/relock/restart.py` through a scratch wrapper with the corner's model files
(`build/div/rst/e_slow`, `e_fast`), then the scratch release deck at slow.

**Cause.** The new chain's nodes were named sb1, sb2, sb3; sb1 is already the inverted S input, so the chain's
first inverter fought the S input buffer. The clock for b never toggled, and S latched at load was wrong.

**Fix.** The chain nodes are dla1 to dla3 and dlb1 to dlb3, and a check that no net in pcount is driven by two
gate outputs found none.
