# Pump block deck: every code at 50 mV steps would have taken over an hour a corner

**Seen.** The first version of the deck that prints all 32 codes swept each of idle, UP and DN from 0.3 to
1.4 V in 50 mV steps. It ran for 446 CPU-s at tt and printed two codes.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/pump/blk_cp_tt1` (stopped), then copies
of its deck with one sweep of 23 points in `build/pump/dcx/`: 79 CPU-s with the lock circuit as it stood,
31 s with the lock circuit unpowered and 13 s with the lock circuit taken out.

**Cause.** Every DC point of this deck needs dynamic gmin stepping (pump-block-deck-dc-time.md). Tighter and
looser tolerances, 1000 iterations a point, rshunt and plain resistors in place of the kit's poly all left it
stepping at every point, even for 1 mV steps. With the detector's latches and the second pump live, a point
took 3.4 s.

The stepping comes from the DN reference. With the pump's regulators, replica amplifier, ladder, logic and
steering cut and their nodes held at their operating-point values, the deck still stepped gmin at every point;
holding vbn as well stopped it. A scratch deck of four devices alone (the DN copy and its cascode, with vbp
and vgn held, into the DN diode and its cascode, with vbcn held) steps gmin at every point of a 1 mV sweep of
an unrelated source, and converges at once without either cascode (`build/pump/dcx/tiny4.sp`, `t8.sp`,
`t9.sp`). No option tried (gmin, reltol, abstol, vntol, itl2, noopiter) changed it.

**Fix.** The lock transient's pump, detector and reference inverters run from their own supplies, which the
deck holds at 0 V (with the lock pump's bias current and the filter's hold) through every DC analysis and
raises again before the transient. The sweeps use the 0.275 V points of the earlier deck (0.3, 0.575, 0.85,
1.125 and 1.4 V), and the figures at vmid are interpolated linearly between the two points around it. The
deck then takes 1,139 CPU-s at tt (`build/pump/blk_cp_tt2`, `/usr/bin/time`).
