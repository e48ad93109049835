# Model bench: oscillator run stopped on a recovered cosh overflow

**Seen.** With the five-segment oscillator (taps from tref), the model bench at tt stopped with "ngspice
failed on probes: Error: -774.92 out of range for cosh", in `b.xvco.xvar5n.bcg`. Both probe points had
been timed and printed.

**Run.** `signoff sim signoff/echlo.toml model --corner tt --out build/model/model_tt`

**Cause.** The kit's `cap_var_lvt` builds its charge from log(cosh(v/0.125)) in a behavioural source. A Newton
iterate of the first operating point, from the deck's .ic on the tank, threw the segment 5 varactor's
internal node far out; ngspice reported the overflow, went to gmin stepping, and converged. The transient
ran from that operating point as usual. The bench counted every line beginning "Error" as a failed run.

**Fix.** The bench drops a cosh overflow only when gmin stepping completes within the next few lines of
ngspice's output; any other error, a failed stepping or a missing figure still stops it
(`without_recovered` in `benches/model/run.py`, with a test). The loop bench's KLU case
(loop-varactor-klu.md) is different: there the overflow came in the transient and the step collapsed.
