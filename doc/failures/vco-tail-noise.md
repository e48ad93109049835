# vco: the bias mirror's noise through the tail

**Seen.** The oscillator's frequency follows its tail current, and the tail carried the bias mirror's noise
through a 4.3 kOhm, 20 pF gate filter (pole near 1.9 MHz). At tt the tail current's noise was 20.9 nA/rtHz
at 10 kHz and 1.65 nA/rtHz at 1 MHz. With the tail's measured sensitivity this was 0.96 ps of jitter at tt
and 4.86 ps at fast through a 1 MHz loop (quasi-static estimate), where the model printed 0.17 ps for the
whole oscillator.

**Run.** `signoff sim build/tail/echlo_before.toml slow_noise --corner C --out build/tail/before_C` (the
netlists as they were) and `signoff sim build/tail/echlo_scratch.toml slow_noise --corner C --out
build/tail/slow2_C`, scratch copies of `signoff/echlo.toml` with `benches/model/slow_noise.py` as a command
bench. Band 16, vctrl 0.85 V, the tank held at its running common mode for `.noise`, every kit resistor's
thermal noise added (noise-kit-resistor-silent.md). The jitter uses the architecture's nominal lock point
(133 uA, 75 MHz/V, N = 26, the loop filter with R3 at 8 kOhm and 2 pF of varactor: 1.02 MHz).

**Cause.** The mirror's flicker noise reaches the jitter between 10 and 100 kHz, where the loop's
suppression is weakest against the noise's rise, and its white part between 0.3 and 3 MHz. The old pole
filtered neither. The tail's sensitivity is -2.58 MHz/mA at tt, +0.41 at slow and -10.5 at fast, so the fast
corner takes 16 times tt's share.

**Attempts.**
1. 440 kOhm (pole 13.8 kHz at tt, 17.7 kHz at fast): the tail's term fell to 0.11 ps at tt but stayed at
   0.64 ps at fast, from the flicker between 10 and 100 kHz (`build/tail/slow_tt`, `slow_fast`).
2. 2 MOhm (xhigh_po, w = 0.35, l = 270) with the same 20 pF MIM: the figures below.

**Fix.** Attempt 2, with the bypass of vco-wake-gate-kick.md for wake and power-up. The filter resistor's
own noise is in the figures; its current into the capacitor falls as the resistance rises.

| figure | tt before | tt | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| tail noise at 10 kHz (nA/rtHz) | 20.9 | 6.5 | 17.2 | 4.5 | 25.3 | 9.7 |
| tail noise at 100 kHz (nA/rtHz) | 7.91 | 0.32 | 6.47 | 0.23 | 9.59 | 0.47 |
| tail noise at 1 MHz (nA/rtHz) | 1.65 | 0.035 | 1.14 | 0.031 | 2.36 | 0.041 |
| S_df, tail, at 10 kHz / 100 kHz / 1 MHz (Hz²/Hz) | 2825 / 403 / 17.5 | 283 / 0.70 / 0.008 | 59 / 8.3 / 0.26 | 3.4 / 0.009 / 0.0002 | 69566 / 9983 / 606 | 10300 / 24 / 0.18 |
| S_df, all, at 10 kHz / 100 kHz / 1 MHz (Hz²/Hz) | 9458 / 1090 / 23.3 | 6210 / 603 / 4.07 | 5859 / 589 / 5.47 | 5919 / 595 / 5.50 | 76292 / 10761 / 615 | 14526 / 471 / 2.73 |
| jitter, tail (ps) | 0.96 | 0.033 | 0.135 | 0.004 | 4.86 | 0.185 |
| jitter, tail and taps (ps) | 1.32 | 0.82 | 0.87 | 0.87 | 4.96 | 0.71 |

Schematic, estimates from simulated sensitivities and device noise. What is left is the taps' reference:
0.56 / 0.74 / 0.33 ps from tref alone, with 0.12 to 0.20 ps more from the next two taps. The taps and the
tail share the bias block's noise and add coherently (at 10 kHz at tt the sum is twice the sum of the
parts' powers).
