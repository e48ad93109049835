# vco: the taps sagged 0.1 V when the oscillator started

**Seen.** Band 16 at tt, started from the idle operating point: the top tap fell from 1.258 to 1.163 V
within 4 ns and the lowest from 0.062 to 0.009 V, with 1 pF on each tap. With 10 pF on each tap the top
tap fell 47 mV over 28 ns and was still falling.

**Run.** `build/vco2/s/taps/` and `traj/` (scratch decks from the bench's deck), tt, taps and varactor
gates written out.

**Cause.** When the swing builds, the common mode steps and the varactors' average charge moves, so each
gate settles away from its tap and its bias resistor then pulls the charge from the tap. The ladder is fed
by a current, so the top tap sees the whole ladder (about 70 kOhm) and recovers over hundreds of ns.

**Fix.** Each tap except the lowest carries 10 pF (70.5 um square MIM), the lowest 2 pF. The sag is five
to ten times smaller than with 1 pF but lasts longer, and the charge it stands for is the same. The bench
starts on the running common mode and does not see it. Not fixed: a wake starts from the parked tank, so
the first few hundred ns after en will run a few MHz off until the gates and taps settle. Buffered taps
or a ladder at ten times the current would shorten it; neither fits the bias block's budget now.
