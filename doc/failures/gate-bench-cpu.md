# Gate bench: first sweep over its CPU allowance

**Seen.** The first gate bench ran a short first run, then one transient of 134 ns: nine enable edges with
the oscillator running and two full standby cycles (gate off, park, 6 ns parked, wake, 10 ns hold, release,
gate on). It took 295 s of CPU at tt against an allowance of 240 s a corner. A later version with one
standby cycle, a separate first run and 71 ns in the second run took 223 s at tt and 241 s at fast once the
prescaler's converters gained their set and reset stacks.

**Run.** `signoff sim signoff/echlo.toml gate --corner tt --out build/gate/gate_tt` (and `--corner fast`,
`build/gate/gate_fast`), with the bench as it then was.

**Cause.** The oscillator, prescaler and output buffer cost 2 to 4 s of CPU a simulated nanosecond at a
20 ps maximum step (the most at fast). The first run repeated the start of the second, with its own set-up,
and the holds and parked time took much of the rest while the buffer, gated off, showed nothing.

**Fix.** One transient does everything. It starts at the end of a wake hold, stops twice to time the
drivers, D1 and ph0 and sets the later source edges with `alter` before resuming (ngspice's `stop when`,
`delete all`, `resume`). Two loss-of-reference and relock pairs and one standby entry with a wake follow,
about 56 ns in all. CPU is now 170 s at tt, 139 s at slow and 207 s at fast on a machine loaded about six
deep (runs `build/gate/gate_{tt,slow,fast}`). Three pairs took 202 s at fast on a lighter load and were
dropped to keep margin, so each set of three edges covers the ph0 period with gaps of about 35%.

The step stays at 20 ps (about 19 steps a VCO cycle). The two-run version with `ECHLO_GATE_MAX_STEP=7e-12`
(`build/gate/gate_tt_7ps`, 322 s of CPU) gave 47.83% against 47.68% at 20 ps, and enable and disable delays
within 26 ps. Only the oscillator's frequency moves, 0.8% low at 20 ps, and the pulses are judged against the
period that the same run measures.
