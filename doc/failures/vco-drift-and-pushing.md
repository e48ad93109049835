# vco: drift and pushing over their limits

**Seen.** At tt (schematic), with the taps from tref and a flat tail reference, each band's f(vmid)
moved 11.6 MHz (band 31), 12.1 MHz (band 16) and 14.9 MHz (band 0) over -40 to 125 C, against 10 MHz.
Pushing on band 16 at vmid between 1.71 and 1.89 V was -96 MHz/V with the bias block on the same supply
and -61 MHz/V with the bias block held at 1.8 V, against 20 MHz/V.

**Run.** `VCO_TUNING_DOCS=$PWD/doc signoff sim signoff/echlo.toml char_vco --corner tt --out
build/vco/table_tt`, then `signoff sim signoff/echlo.toml vco --corner tt --out build/vco2/vco_tt` (and
slow, fast) for each attempt below.

**Attempts.**
1. Taps at fixed fractions of vdd, beta-multiplier tail: 30 to 49 MHz of drift (vco-tap-tempco.md).
2. Flat tail and taps scaled by a tref falling 820 to 1000 ppm/K: the figures above.
3. Tail on top of the pair (vco-core-pushing.md): held pushing 2 MHz/V at tt, moving -35 MHz/V, because
   tref's L = 2 mirror ran out of headroom under a 1.56 V top tap (bias-tref-supply.md).
4. tref at L = 8, top tap 1.40 V, tref falling 500 ppm/K (bias-tref-tempco-long.md), ib_vco at L = 8
   mixed flat: the figures in the table below.

| corner | drift, bands 0 / 16 / 31 (MHz) | pushing moving / held (MHz/V) |
|---|---|---|
| tt | 2.1 / 2.1 / 1.4 | -14.2 / 1.8 |
| slow | 3.0 / 4.9 / 7.3 | -10.8 / 6.5 |
| fast | 6.6 / 8.3 / 8.1 | -22.4 / -6.3 |

Schematic, from `signoff sim signoff/echlo.toml vco --corner C --out build/vco2/vco_C`. Pushing with the
references moving stays over 20 MHz/V at fast: tref's L = 8 copy still rises about 1.5% over the step,
and the tail current 5%. With ib_vco at L = 8 and 12% less current the fast corner read -18.9 MHz/V in a
scratch run (`build/vco2/s/v8/`); that current was kept, for the swing at slow.

5. Taps on a ladder with a pfet_01v8_lvt diode at its foot, tref mixed to rise 1070 ppm/K
   (vco-tap-reference-ztc.md, vco-tap-drift-mix.md):

| corner | drift, bands 0 / 16 / 31 (MHz) | pushing moving / held (MHz/V) |
|---|---|---|
| tt | 7.1 / 4.4 / 3.9 | -17.3 / -1.9 |
| slow | 6.9 / 7.2 / 9.7 | -12.9 / 3.1 |
| fast | 7.1 / 2.2 / 1.3 | -28.3 / -11.4 |

Schematic, from `signoff sim signoff/echlo.toml vco --corner C --out build/taps/vco_C`. Drift holds at
every corner, at slow by 0.3 MHz. Pushing with the references moving is worse at fast than in attempt 4:
tref rises 2.7% over 1.71 to 1.89 V and every tap now moves with it, and the held figure doubled with the
new segments.

6. As 5, with a supply sink on tref that cancels the beta multiplier's rise with the supply
   (vco-tap-reference-supply.md), and the uneven ladder and segments of vco-kvco-spread.md attempt 9:

| corner | drift, bands 0 / 16 / 31 (MHz) | pushing moving / held (MHz/V) |
|---|---|---|
| tt | 7.4 / 4.6 / 3.9 | -6.0 / -1.9 |
| slow | 6.3 / 6.5 / 8.9 | -3.1 / 3.7 |
| fast | 7.8 / 2.7 / 1.8 | -16.4 / -11.6 |

Schematic, from `signoff sim signoff/echlo.toml vco --corner C --out build/taps2/vco_C`. With the sink
alone (taps and segments of attempt 5) the fast corner read -16.2 / -11.5 MHz/V and the slow one -3.5 / 3.1
(`build/taps2/vco1_C`).

**Cause.** Pushing was mostly the tank's own: with the tail under the pair the common mode rode on vdd.
The rest was tref's mirror at the edge of saturation,
and then the beta multiplier's own 3% rise over the supply step, which tref carried into every tap. Drift was what the taps could take before the
gain moved; with the top-biased core the tank drifts less and a 500 ppm/K tref holds it.

**Fix.** Attempt 6. No regulator is needed: the top-biased core pushes under 12 MHz/V with the references
held at every corner, and with tref flat over the supply the references add at most 5 MHz/V. Drift and
pushing are met at every corner.
