# Pump: up/down mismatch at the top of the range at the slow corner

**Seen.** At the slow corner (1.71 V, 125 C) the mismatch at out = 1.4 V is −2.1% at code 0, −2.5% at code 13
and −3.4% at code 31, against 2%. Everywhere else, and at tt and fast over the whole range, it is within
±1.9%.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner slow --out build/signoff/cp_slow` (mismatch_pct_*).

**Cause.** At 1.71 V and out = 1.4 V the UP main, its cascode and the switch share 0.31 V. The main needs
about 0.16 V, so the cascode is left near 0.12 V and starts to leave saturation at full current.

**Fix.** The UP mains now share one drain node and one cascode, and a small amplifier drives that cascode's
gate so that the mains' common drain sits at the drain of the reference main (followers shift both down by
about 0.8 V into an NMOS pair, and mirrors give an output that can swing to 0.15 V). Where out near 1.4 V
pushes the cascode into triode, its gate is pulled down and every main keeps the reference's drain voltage.
The control range stays 0.3 to 1.4 V. With the changes of pump-mismatch-samples.md as well,
`signoff sim signoff/echlo.toml blk_cp --corner slow --out build/pump/cp3_slow` (schematic) gives −0.02% to
+1.14% over 0.3 to 1.4 V at codes 0, 13 and 31; at code 31 and 1.4 V, I_up is 167.0 uA and I_dn 167.1 uA. The
largest figure is now at 0.3 V, where the DN side has the least headroom.
