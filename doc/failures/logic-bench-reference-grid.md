# Logic bench: model grid taken from the reference's first edge

**Seen.** A case that followed one with a loss of reference ran the model on a reference grid up to 4 ns away
from the harness's own reference.

**Run.** `python3 benches/logic/run.py`, the cases after `cold_start_25_35`.

**Cause.** The loop driver placed model edge 0 at `ref_start` plus whole periods, but every return of the
reference in an earlier case restarts the harness's reference with a phase shift, so the grid no longer starts
at `ref_start`.

**Fix.** The driver waits for a real rising edge of refclk and counts from it.
