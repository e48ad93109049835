# Divider release: D2 started two cycles late at slow

**Seen.** With D2's reset freed from a flip-flop on the d1b edge (rel3, then a NAND and two inverters), the
first fb edge after release came 2.6 VCO cycles later at slow than at tt in the div bench, and in a scratch
release deck hold fell 335 ps after D1 I rose at slow (100 ps at tt, 85 ps before it at fast).

**Run.** `signoff sim signoff/echlo.toml div --corner slow --out build/div/div_slow`, then a scratch deck of the
divider with four releases, writing hold, D1 I and the phases, at tt, slow and fast.

**Cause.** D2 is clocked by D1 I, so it must leave reset while D1 I is low to start on the next rise. The
release runs on d1b, which lags D1 I by the converter's delay (150 to 400 ps over the corners), and the
flip-flop and three gates behind it added 140 to 310 ps more: 420 ps of spread against a window of about 480
ps. At slow hold fell so late that D2's I turned after D1 I fell, and D2 started a D1 period later.

**Fix.** D2's reset (hold2) is freed one stage after d1b, by an nMOS stack gated by d1b itself and by the
release state resampled on d1 a cycle earlier. hold2 now falls 180 ps before D1 I rises at fast, 70 ps before
at tt and 90 ps after at slow, where D2 still turns before D1 I falls. The mux, the phase converters and the
counter are freed a cycle earlier by their own hold.
