# Modulator co-simulation deck: every measure void at the first run

**Seen.** The first `blk_mash` run at tt (`signoff sim signoff/echlo.toml blk_mash --corner tt --out
build/signoff/blk_mash`) simulated all 405 ns and wrote a whole edge log, but every `meas ... when
v(fb)=$&half` failed with `let: too many args` and "Cannot evaluate", so signoff voided the run.

**Cause.** The thresholds were computed in the control block as `let half = vdd/2`. After `tran`, `vdd`
there is the node voltage, a vector with one value for each of the 41,000 time points, not the deck's
`.param vdd`. The measure's `val=` then received the whole vector.

**Fix.** The supply is read as a scalar, `let supply = v(vdd)[0]`, and the thresholds (half, 20% and 80%)
are derived from it. The next run at tt printed every figure.
