# Modes and sequences

The logic that runs these sequences (seq, band_search, lock_detect, lor_detect, regs) is not built yet. This
page holds the rules it must follow, including the ones that the second design review added (cases S1 to S6 in
`doc/design_review.rst`). Each rule not yet built is on the open list in `signoff/pending`.

## Cold start

Reset, then bias (64 reference periods), oscillator on, band search with vctrl forced to vmid, gain
calibration, release of the dividers, pump on, lock, and the output gate on. The whole start takes at most
150 µs.

## Band search and gain calibration

The search counts lorclk (f_vco/8) over 256 reference periods for each trial band, five trials in all. Gain
calibration then counts over 2048 reference periods at vmid ± 0.2 V and picks the pump code that holds
I_cp·K_vco within ±15% of its design value. cal_fail is raised when no band reaches the target inside the
control range of 0.3 to 1.4 V.

A calibration-valid flag is cleared when a search or a gain calibration starts and set when it completes. When
the reference returns after a loss, the logic restarts the search if the flag is clear and wakes the loop if
it is set, so a search cut short by a loss of reference never leaves an unfinished band code in use (S4).

## Writing N

A new N is applied on a feedback edge through a hold register and a toggle handshake. The band is searched
again whenever the new target lies more than about one band step from the frequency at which the band was last
searched, not only when the target leaves the band, so the drift headroom that the search reserves is never
spent by a write (S6).

## Standby

The gate turns off, the logic waits 8 fabric cycles, and then parks at the first feedback cycle whose
modulator residue is at most T_vco/8. The wait for that residue is bounded to 16 feedback cycles, after which
the loop parks anyway: with frac = 0 the first accumulator can hold 0.5 for ever, and with dither it moves by
only 2^-20 a cycle (S1). The residue held at parking is kept for the wake.

## Wake

The wake request turns the oscillator on without waiting for the reference. The dividers are held for at least
100 ns and released together by a VCO-rate latch after a reference edge. The first count is preset in single
VCO cycles, using S as well as P, and corrected by the residue held at parking rounded to whole VCO cycles; the
remaining half cycle is budgeted in relock. One preset mechanism serves every corner, either learned on chip
while locked or fixed once, and the relock bench runs it at every corner (S5). The PFD and pump are enabled on
the next reference falling edge.

## Loss of reference

lor_detect samples a reference toggle with a two-flop synchroniser and flags a loss after 6 quiet samples,
within 3.2 reference periods. Its clock must run whenever the oscillator runs, including the wake hold, so it
comes from a divider that the hold does not reset and that starts with the oscillator; a lorclk taken from the
held D2 phases would stop and leave the IP in the hold for ever with lor low (S3). A loss holds the pump,
turns the gate off and aborts a search.
