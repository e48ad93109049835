# Gate bench: one output pulse before the first gate on

**Seen.** At slow the gating check failed with "the output pulsed at 1.345 ns, before the first gate on":
one whole pulse came out while D2 was held and ph0 was low, when the run begins with the gate off.

**Run.** `signoff sim signoff/echlo.toml gate --corner slow --out build/gate/gate_slow`, then the same deck
with the buffer's latch nodes saved.

**Cause.** The run starts from an operating point with `.ic` on the gate's nodes. The bench set only the
latches' outputs (en_high, en_gate) to 0. Each latch's output is an inverter of its own loop, so the
operating point put the loop itself in the other state, and the outputs went back to 1.71 V as the transient
began. The first D1 pulse at 1.3 ns then passed before the retiming latch brought en_sync's 0 through. The
buffer was not at fault: a real standby entry leaves the latches off, as the run's own standby entry shows.

**Fix.** The `.ic` sets each latch's loop nodes (m low, mb high) and each synchroniser flop's qb as well as
the outputs. The three corners then start with the output low until the first gate on.
