# Gate bench: D2 stalled after a release at an arbitrary time

**Seen.** At slow, after the bench let D2's reset and the converters' hold go together at 3 ns, ph0 rose
at 3.5 ns and stayed high until 7 ns instead of toggling every 0.76 ns, so the planning stop found one ph0
edge where it needed two and the run failed. At fast an earlier run with the same release had shown one
early ph0 pulse followed by a 2.9 ns gap.

**Run.** `signoff sim signoff/echlo.toml gate --corner slow --out build/gate/gate_slow` (and
`--corner fast`), with the bench as it then was.

**Cause.** The prescaler now takes hold (converters and mux) and hold2 (D2) from the program counter's
release latch, which lets hold fall just after a d1 edge and hold2 one stage after the following d1b edge,
so that D2 leaves reset while D1 I is low. The bench tied both to one source released at a fixed time, which
at slow fell where D2 could not decide.

**Fix.** The run stops at 2.8 ns, times D1 from its d1b output and sets hold to fall 60 ps after a d1 edge
and hold2 30 ps after the next d1b edge, as the counter does, then resumes. D2 now starts on the D1 I edge
that follows at every corner; the fit of ph0 still starts 2.9 ns after the release, past the converters'
first edge.
