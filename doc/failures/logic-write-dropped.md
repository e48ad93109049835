# Sequencer: an N write in lock dropped

**Seen.** In the S1 standby case of the logic bench, N = 25.25 was locked and 26.0 written; the loop never
searched again (the gate stayed on), lost lock on band 19, which cannot reach 2.6 GHz, and standby was never
taken. The case's write loop ran three times in 5 µs without a search.

**Run.** The `standby_s1` case of `benches/logic/bench.py` alone under cocotb (a one-off runner in
build/logic/smoke calling `cocotb_tools.runner` as `benches/logic/run.py` does).

**Cause.** `seq` set `n_pending` on the handoff's update pulse, but in LOCKING and LOCKED the same cycle's branch
cleared `n_pending` unconditionally, and the later assignment won. A write arriving in lock was forgotten before
the W check could see it. The N write case at 26.03 passed only because it expects no search.

**Fix.** Those branches clear `n_pending` only when it was already set, so a write is noted in one cycle and
acted on in the next. The S1 case then searched again on the write, as the W rule asks.
