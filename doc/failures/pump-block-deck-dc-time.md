# Pump block deck: DC sweeps at 50 mV steps took minutes of CPU

**Seen.** With the mismatch sweep refined to 50 mV steps (23 points for each of idle, up and down at three
codes), the block deck ran for over 6 CPU-minutes at slow and at fast without leaving the first sweeps.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner slow --out build/pump/cp_slow`, and a copy of that
deck with one sweep from 0.3 to 0.4 V (25 s of CPU for three points).

**Cause.** Every DC point of this deck needs dynamic gmin stepping, with the first pump cut (copied back for
the test) as much as with the regulated cascode, and with the detector held in reset. A deck of the pump alone
also steps gmin at every point, but takes about 0.8 s a point instead of several seconds.

**Fix.** The sweep uses 0.275 V steps (0.3, 0.575, 0.85, 1.125 and 1.4 V), and the deck prints the largest
and smallest mismatch over them for each code. A run at one corner now takes 10.0 to 11.4 CPU-minutes
(`signoff sim signoff/echlo.toml blk_cp --corner tt|slow|fast --out build/pump/cp3_CORNER`), most of it in the
DC points and the 250 ns lock transient. Why Newton fails at each point has not been found.
