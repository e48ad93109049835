# Loop bench: pump transfer not a straight line at slow

**Seen.** At slow the bench stopped before the settling run: "pump transfer is not a straight line of positive
slope: 6.855e-05 A, residuals up to 3.84e-15 C".

**Run.** `signoff sim signoff/echlo.toml loop --corner slow --out build/me/loop_slow` (now `build/old/loop_slow`),
and its transfer table read again by hand.

**Cause.** The transfer run swept fb's lag from 0.6 to 2.6 ns. At slow the PFD's reset pulse is about 0.7 ns,
and at 0.6 ns the charge per nanosecond of lag was 83 µA against 64 to 70 µA above 1 ns, so a straight line missed
the shortest width by more than the 2% bound. The loop never sits there: its lag is the bleed's 1.2 ns.

**Fix.** The run sweeps 0.8 to 1.8 ns about the bleed's lag, which is what the loop sees in lock and what the model
and the ten cycles' correction use. Tests of the fit now hold a known current and lag, a factor of 2, a slight
and a strong bend, a wrong sign and a missing edge.
