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

**Cause.** A segment's edge sits about 0.3 V under its tap, so the top tap's 1.40 V limit (tref's headroom
at 1.71 V) puts the last edge near 1.1 V at tt, and nothing tunes the top of the range as steeply as the
middle. The kit moves the varactor's edge 0.112 V up at ss and down at ff, while the slow corner is hot
and the fast corner cold, so the taps' own coefficient adds to the shift at both. The remaining segments
are bunched (taps at 0.07, 0.32, 0.89, 1.02, 1.40 V), which makes the middle steep.

**Fix.** Not done; stopped after three attempts. The best figures are those of attempt 3 (the figures
the bench prints now). What is left to try: taps spaced evenly from 0.3 to 1.4 V (edges near 0.0, 0.3,
0.6, 0.87 and 1.12 V), and a tap reference that follows the varactor's process shift but not temperature.
The loop calibrates the gain at vmid, so the spread reaches the loop as the gain at the lock point
against the calibrated value (U6).
