# cml2cmos: first set and reset converters that did not switch at every corner

**Seen.** Three tries on the way to the converter in `analog/cml2cmos.sp` failed in the chain of D1, D2 and six
converters driven by a tank-like sine:
- The latch node pulled up by a pMOS stack gated by xa and a3 rose only to 0.4 V at tt: the window from xa's
  fall to a3's rise was about 60 ps, and xa itself fell slowly.
- With a replica-biased foot under each input inverter (its gate from a replica inverter at the inputs' common
  mode), xa and xb fell over 300 to 700 ps at fast, and d1 was high 39% of its period. The set stack fired when xa
  crossed the pMOS threshold (about 1.4 V), the reset stack when xb crossed the next inverter's (about 0.9 V).
- With one long-channel inverter (L 0.8 um) in place of each three-stage window, d1 stayed low at fast: b1
  never fell below 0.64 V within the half period, so the reset stack never opened.

**Run.** Scratch decks of the first part of `benches/blocks/cml_div2.sp` (2.63 GHz sine, 24 ns), at tt, slow and
fast through the kit's corner files, not kept.

**Cause.** A set and reset latch keeps the duty cycle only if both edges are detected by the same kind of
gate, after inverters that switch cleanly. The foot starved the inverters at fast, and a single slow inverter
can't both hold a window open and finish its swing inside a half period.

**Fix.** Plain input inverters, 1.6/6.4 um, sharpened by the cross-coupled pair; the set path detects xa's
fall through an inverter (a1) and the reset path acts on xb directly through a 4 um pMOS stack, which evens
out the extra stage; three-stage windows of L 0.3 um inverters; the other half's gates on each inverter as
plain gate loads.
