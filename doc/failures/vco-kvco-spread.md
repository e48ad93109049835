# vco: gain spread over the control range above 15%

**Seen.** The local gain of bands 0, 16 and 31 over 0.3 to 1.4 V (four 0.275 V steps) departs from its
mean by more than the 15% of architecture revision 3. Band 16 at tt rises from 75 MHz/V at the bottom to
147 MHz/V between 0.85 and 1.125 V and falls to 105 MHz/V at the top; at slow the top step falls much
lower, at fast the top step is the highest.

**Run.** `signoff sim signoff/echlo.toml vco --corner tt --out build/vco2/vco_tt` (and slow, fast; the
figure is kvco_spread_pct), and band 16 alone at five points through `build/vco2/s/it.py`.

**Attempts.** (band 16 at tt / slow / fast, spread in %)
1. The first pass's segments under the top-biased core, top tap 1.56 V: 13 at tt over 0.3, 0.85, 1.125
   and 1.4 V in a scratch run (`build/vco2/s/cmp_top/`), but its tref mirror pushed 35 MHz/V
   (bias-tref-supply.md).
2. Top tap at 1.46 V, segment 5 grown from 178 to 230 units: 30.6 / 68.2 / 33.5.
3. Top tap at 1.40 V (so tref keeps 0.2 V at 1.71 V and -40 C), tref at 500 ppm/K: 36.2 / 35.0 / 33.7
   (worst of bands 0, 16 and 31: 38.6 / 42.4 / 36.3), from the bench runs in vco-bench-cpu.md.

4. Taps evenly spaced 0.21 V apart (0.58 to 1.41 V at tt, edges 0.30 to 1.13 V) on a ladder whose foot is a
   pfet_01v8_lvt diode that follows the varactor's process shift (vco-tap-reference-ztc.md), tref from the
   rising core alone, 87 / 58 / 58 / 58 / 116 units: band 16 over f(vmid) +- (12 + 15) MHz 8.9% at tt
   and 23.7% at slow; the oscillator fell 10.7 MHz from -40 to 125 C (vco-tap-drift-mix.md).
5. As 4, tref mixed to 1070 ppm/K: drift 3.1 MHz at most at tt, band 16 at slow 33.9% (scratch runs in
   `build/taps/s/`, `sw_c_slow`).
6. As 5, the units moved to the end segments, 15 / 80 / 105 / 15 / 170, and the top tap lowered from 1.44
   to 1.41 V for the tref mirror's headroom at ss, -40 C and 1.71 V. Over the first and last band in use,
   the spread about the lock points (the bench's lock_spread) is:

| corner | bands | lock_spread (%) | gain at f(vmid) (MHz/V) |
|---|---|---|---|
| tt | 9 / 27 | 10.2 / 11.6 | 149 / 117 |
| slow | 3 / 18 | 19.4 / 22.6 | 134 / 107 |
| fast | 16 / 31 | 14.5 / 16.7 | 148 / 125 |

   Schematic, from `signoff sim signoff/echlo.toml vco --corner C --out build/taps/vco_C`; the tt run also
   measured band 18 (10.5%). The old figure over the whole range, kvco_spread_pct, reads 25.7 / 36.7 / 44.0%.

**Cause.** A segment's edge sits about 0.3 V under its tap, so the top tap's 1.40 V limit (tref's headroom
at 1.71 V) puts the last edge near 1.1 V at tt, and nothing tunes the top of the range as steeply as the
middle. The kit moves the varactor's edge 0.112 V up at ss and down at ff, while the slow corner is hot
and the fast corner cold, so the taps' own coefficient adds to the shift at both. The remaining segments
are bunched (taps at 0.07, 0.32, 0.89, 1.02, 1.40 V), which makes the middle steep.

With evenly spaced taps, the limits are headroom and temperature. A segment's large-signal edge is 0.5 V
wide and centred 0.35 V under its tap, so the gain at the top of a lock window (vmid + 0.3 V at the slow
corner's gain) needs a top tap near 1.55 V at tt, and the tref mirror keeps saturation only up to 1.54 V at
ss, -40 C and 1.71 V. The taps fall with temperature to cancel the tank's own drift, so at the slow corner
(125 C) every edge sits 0.07 to 0.16 V lower and the gain falls at the top of the window; at the fast corner
(-40 C) the edges sit higher and the gain falls at the bottom. The diode follows 0.07 to 0.10 V of the
varactor's 0.112 V process shift.

**Fix.** Attempt 6 is kept: met at tt, missed at slow (22.6%) and fast (16.7%). Left to try: a tap
reference with more headroom (a tref mirror in weak inversion, for a top tap near 1.5 V at tt), and drift
taken partly by a reference other than the taps, so that the edges move less with temperature. The loop
calibrates the gain at the lock point, so the spread reaches the loop as the gain over the drift allowance
against the calibrated value (U6).
