# Loop bench: the ten cycles released one oscillator period early at tt

**Seen.** After the D1 retiming converters became AC-coupled, the loop bench at tt settled (trend −1.3 ps) and
the ten transistor cycles counted every period right, but they started 385 ps from the settled lag and both
corrections had the wrong sign, so `locked = 0`. The first fb edge came at 25.19 ns in the ten cycles against
25.57 ns in the divider run, one oscillator period early. At ss, 1.71 V and -40 C the same bench locked.

**Run.** `signoff sim signoff/echlo.toml loop --corner tt` (scratch folder, not kept), then the divider run's
wave: the delayed reference refd rose at 14.1225 ns and a's sampling clock cka_s 35 ps later, at 14.1575 ns.

**Cause.** The bench moves the catch's reference edge to the middle of the sampling window around the catch,
and it took the catch to be the first sample after refd. A reference 35 ps ahead of a sample is inside the
flip-flop's setup time, so the divider run was caught by the next sample (b's, at 14.5285 ns). The bench
centred refd 157 ps earlier, on the window before, and the ten cycles released one sample early. The later
retiming clocks had moved the samples against the reference.

**Fix.** The divider run now also writes the release flip-flops' outputs (rela and relb), and the catch is the
last sample of the flip-flop that rose first. The reference is centred between that sample and the one before,
so the ten cycles catch the same edge with half a cycle of margin either way. `tests/test_loop_fit.py` holds
catches inside and outside the setup time, with either flip-flop first.
