# Pump: up/down mismatch at the top of the range at the slow corner

**Seen.** At the slow corner (1.71 V, 125 C) the mismatch at out = 1.4 V is −2.1% at code 0, −2.5% at code 13
and −3.4% at code 31, against 2%. Everywhere else, and at tt and fast over the whole range, it is within
±1.9%.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner slow --out build/signoff/cp_slow` (mismatch_pct_*).

**Cause.** At 1.71 V and out = 1.4 V the UP main, its cascode and the switch share 0.31 V. The main needs
about 0.16 V, so the cascode is left near 0.12 V and starts to leave saturation at full current.

**Fix.** Not done. Candidates are a regulated cascode on the UP side, or a control range whose top tracks
the supply (1.4 V at 1.8 V, 1.3 V at 1.71 V), which the loop's range rows would have to accept.
