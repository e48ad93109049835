# Logic bench: ring moved from slow to fast while running

**Seen.** In the S1 standby case, lor came 0.27 reference periods after the last reference edge in the wake
hold, and the wake after the return never finished: lor rose again after every return.

**Run.** The `standby_s1` case of `benches/logic/bench.py` alone under cocotb (the one-off runner of
logic-write-dropped.md).

**Cause.** The bench moved the ring from 150 to 450 MHz just before stopping the reference. The quiet threshold
calibrated at 150 MHz (2 samples) is too short at 450 MHz, where a running reference leaves 4 quiet samples, so
lor flagged a reference that was still there, and after each return, before a new calibration could finish. A
ring does not change speed threefold; the case was wrong, not the detector.

**Fix.** The bench moves the ring only from fast to slow, and waits 30 reference periods for a new calibration.
doc/logic.md states the limit: a ring that speeds up by more than about 10% during a long loss would flag a
returning reference until the next calibration.
