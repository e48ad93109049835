# Pump bench: lock transient ran at code 22

**Seen.** Read against the port order, the lock instance's code pins gave code 22, so the first lock
transients ran the pump at 168 uA instead of 133 uA.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/signoff/cp_tt`, first two versions of
the deck.

**Cause.** The code pins of the lock instance were written one place off: en, i0 .. i4 were tied to
vdd, 0, vdd, vdd, 0, vdd, which is en high with code 22 (i1, i2, i4) instead of 13 (i0, i2, i3).

**Fix.** The line now ties en, i0, i1, i2, i3, i4 to vdd, vdd, 0, vdd, vdd, 0 and force to 0. The same deck
also set control sources with `dc={vdd}` inside `.control`, which only worked because a node vector `vdd`
happened to exist after the first analysis. It now takes the supply from an operating point first.
