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

7. As 6, with the supply sink on tref (vco-tap-reference-supply.md), taps unchanged at 1.8 V: bands 9 / 27
   at tt 10.2 / 11.6% (scratch sweep `build/taps2/s/sw/full_tt`, the bench's own deck and measures), slow
   (bands 3 / 18) 17.9 / 20.8% and fast (bands 16 / 31) 14.0 / 16.0% from `signoff sim signoff/echlo.toml
   vco --corner C --out build/taps2/vco1_C`.
8. Units and ladder steps from a model fitted to attempt 7: 14 / 87 / 122 / 12 / 191 units, steps of 9.4 /
   7.9 / 12.9 / 12.2 kOhm, tref 2.3% higher (taps 0.58 / 0.76 / 0.92 / 1.18 / 1.42 V at tt). Scratch sweeps
   `build/taps2/s/sw/o1_C`: tt 8.7 / 10.4%, slow 13.0 / 18.6%, fast 10.8 / 11.1%.
9. The same model refitted to attempt 8's measured curves: 15 / 83 / 123 / 12 / 184 units, steps of 9.4 /
   8.0 / 12.5 / 12.0 kOhm, tref 3.1% higher (taps 0.58 / 0.77 / 0.93 / 1.18 / 1.42 V at tt, 1.544 V at ss,
   -40 C and 1.71 V as before). From the bench:

| corner | bands | lock_spread (%) | gain at f(vmid) (MHz/V) |
|---|---|---|---|
| tt | 8 / 26 | 8.0 / 9.8 | 153 / 118 |
| slow | 2 / 17 | 14.8 / 16.5 | 131 / 101 |
| fast | 14 / 31 | 10.4 / 11.6 | 160 / 132 |

   Schematic, from `signoff sim signoff/echlo.toml vco --corner C --out build/taps2/vco_C` (the tables in
   doc/tables come from the same design, `build/taps2/table_C`).

The model takes the kit's small-signal C-V of one cap_var_lvt unit at the corner, averages it over the
gate's swing as a describing function (the tank's swing through the coupling MIM), puts each segment in
series with its MIM and fits 1/f^2 = a + b * C to each measured band. With every tap read 0.06 V low it
follows the measured gain within 1 to 5 MHz/V rms, but it smooths the ripple between far-apart edges, so
it read attempt 8's slow band 18 at 11% where the bench saw 18.6%. Attempt 9 takes the measured curves of
attempt 8 and adds only the model's difference.

**Cause.** A segment's edge sits about 0.3 V under its tap, so the top tap's 1.40 V limit (tref's headroom
at 1.71 V) puts the last edge near 1.1 V at tt, and nothing tunes the top of the range as steeply as the
middle. The kit moves the varactor's edge 0.112 V up at ss and down at ff, while the slow corner is hot
and the fast corner cold, so the taps' own coefficient adds to the shift at both. The remaining segments
are bunched (taps at 0.07, 0.32, 0.89, 1.02, 1.40 V), which makes the middle steep.

With evenly spaced taps, the limits are headroom and temperature. A segment's large-signal edge is 0.5 V
wide and centred 0.35 V under its tap, so the gain at the top of a lock window (vmid + 0.3 V at the slow
corner's gain) needs a top tap near 1.55 V at tt, while at ss, -40 C and 1.71 V the top tap already sits at
1.54 V, where the tref mirror is 2 to 3% into its knee. The taps fall with temperature to cancel the
tank's own drift, so at the slow corner (125 C) every edge sits 0.07 to 0.16 V lower and the gain falls at
the top of the window; at the fast corner (-40 C) the edges sit higher and the gain falls at the bottom.
The diode follows 0.07 to 0.10 V of the varactor's 0.112 V process shift.

**Fix.** Attempt 9 is kept: met at tt (9.8%) and fast (11.6%), missed at slow (16.5%), the best figure
after three more recorded attempts. At slow the gain still falls above the fifth edge at the top of the
windows (bands 2 and 17, worst at +12 MHz against +27 MHz). The limits found on the way:

- The varactor's C-V has no temperature term, so the edges move with temperature exactly as the taps do,
  and the taps must fall to hold the drift: with the upper taps held flat the model (`build/taps2/s/
  explore.py`) gives 14% at slow but 8.7 MHz of drift at tt and 9.1 MHz at fast.
- Of the kit's diodes, the lvt PMOS follows the varactor's process shift best; the others move 0.01 to
  0.02 V (`build/taps2/s/diodes.py`, 10/2 um diodes at 0.02 to 1 uA/um, 27 C):

| device | Vgs or Vsg at 0.2 uA/um, tt (V) | ss / ff shift (V) | temperature coefficient (mV/K) |
|---|---|---|---|
| pfet_01v8_lvt | 0.579 | +0.081 / -0.081 | -1.69 |
| nfet_01v8_lvt | 0.469 | +0.020 / -0.020 | -0.61 |
| nfet_01v8 | 0.581 | +0.015 / -0.015 | -0.70 |
| pfet_01v8_hvt | 1.174 | +0.022 / -0.022 | -1.38 |
| pfet_01v8 | 1.113 | +0.011 / -0.011 | -1.54 |

  A foot 1.2 times an lvt diode's Vsg at 0.05 uA/um would shift 0.10 V but fall 2.2 mV/K, which moves the
  lower edges further with temperature than it gains with process. In the model a foot that follows the
  varactor 0.03 V closer takes about 3 points off slow and fast. The cap_var_hvt's edge lies only 0.04 V
  below the lvt's.
- A wider tref output does not lower its Vdsat, because a mirror's inversion level is set by its core.
  At ss, -40 C and 1.71 V the present output is already 1% down at 1.40 V and 2% down at 1.48 V on its
  drain, against a top tap of 1.544 V there. A higher top tap needs tref copied once more into a
  weak-inversion PMOS mirror, which was not tried.

The loop calibrates the gain at the lock point, so the spread reaches the loop as the gain over the drift
allowance against the calibrated value (U6).
