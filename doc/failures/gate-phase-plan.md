# Gate bench: enable edges off their planned phase

**Seen.** Three misses while the bench learned to place its enable edges. At fast, the wake's gate on,
planned at 0% of a ph0 period, arrived at 47%. In the one-run version it arrived at 32%. At slow, an on edge
was followed by the next edge 3.66 ns later and the gating check reported one pulse before it.

**Run.** `signoff sim signoff/echlo.toml gate --corner fast --out build/gate/gate_fast` and
`--corner slow --out build/gate/gate_slow`, with the bench as it then was.

**Cause.** After the bench's hold release, D2's first ph0 pulse comes early and the next one 2.9 ns later at
fast, so a fit that started 2 ns after the release took in the irregular cycle. In the one-run version the
first edge's planned source time fell before the planning stop, so the source jumped when the run resumed.
Each edge then went to the last ph0 rise before its nominal time plus its phase, so two edges could come
closer than their nominal spacing by almost a ph0 period.

**Fix.** The fit uses the first two ph0 rises from 2.9 ns after the release. Each edge goes to the first time
at its phase that is at least 5.2 ns (the gate's longest delay and two pulses) after the edge before it, and
the first at least 7.2 ns after the release, past the planning stop. The bench stops with an error if an edge
would fall before the stop, and prints the planned phase beside the measured one.
