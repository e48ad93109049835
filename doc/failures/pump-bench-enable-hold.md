# Pump enable deck: soft hold and its junctions read as pump errors

**Seen.** The first enable deck gave the UP current 0.75% short 5 ns after en at slow, where a deck of the
pump alone gave 0.05%, and once the hold was made stiff it read 1.0 nA of leakage with en low, against
0.15 nA. An earlier scratch deck had measured a standby of 2 ns only.

**Run.** `signoff sim signoff/echlo.toml blk_cp_enable --corner slow --out build/cp2/en_slow`, first versions
of `benches/blocks/cp_enable.sp`, run from a copy of the configuration with the `blk_cp_enable` entry added.

**Cause.** Out was held through a 20/40 um transmission gate and 100 Ohm, about 0.5 kOhm at slow, so out rose
70 mV over 10 ns after the UP current moved to it, and the current into the pump's own capacitance on out
(about 0.3 pF) read as a current error. The stiff gate that replaced it leaked 1 nA through its junctions
into the hold, which the deck read through the hold's source. The scratch deck had left en's source at its enabled
value for the reference operating point, and ngspice takes a source's dc value, not its pulse at time 0, for
the transient's operating point, so en fell at the start and rose 2 ns later.

**Fix.** The hold is a 200/400 um gate and 10 Ohm (about 40 Ohm at slow), the pump's current is read through a
0 V source at its own out pin, and en's source takes its standby value as its dc value before each wake
transient.
