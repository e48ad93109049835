# Divider block decks: time step collapse at slow

**Seen.** The pcount deck at slow stopped at 25.001 ns with "Timestep too small"
(`signoff sim signoff/echlo.toml blk_pcount --corner slow`), and every later measure failed.

**Cause.** The phase sources' widths came from the high time in fractions of a picosecond (735.2 ps),
and the step collapsed exactly on a breakpoint of ph2's pulse source (td + 13 periods + rise + width +
fall = 25.001 ns). We did not trace it further inside ngspice's breakpoint handling.

**Fix.** The generator rounds the phase sources' widths to whole picoseconds; the same deck ran
through that point.
