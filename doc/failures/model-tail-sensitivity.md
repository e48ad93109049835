# Slow noise: the tail's sensitivity depends on when and how it is read

**Seen.** Held steps of the tail current (the tail's gate ±3 mV, about ±0.11 mA, each level its own
transient from its operating point, taps held) gave a sensitivity that changed with the start of the timed
window: -4.7 MHz/mA from 4 ns, -3.7 from 10 ns, -2.9 from 30 ns and -2.77 from 50 ns on (tt, band 16,
vctrl 0.85 V, the old 4.3 kOhm filter). The design review's -7.6 MHz/mA came from runs of a few
nanoseconds. A 2 MHz sinusoid on the tail's gate, with the taps free, then read 0.9 to 2.7 dB more FM than
the held step predicts.

**Run.** `signoff sim build/tail/echlo_scratch.toml slow_noise --corner C --out build/tail/slow2_C`, a
scratch copy of `signoff/echlo.toml` with `benches/model/slow_noise.py` as a command bench; the window
study on a 100 ns run of the same levels (`build/tail/scratch/long`).

**Cause.** The tank starts from its operating point with a differential step, and the varactor gates
take the rectified charge of the growing swing back through their 6 kOhm bias resistors. The two levels
have different amplitudes, so their frequencies converge over about 12 ns. In the sinusoidal run the taps
are free: a change of amplitude moves the varactor gates' mean charge, and above the ladder's corner (a few
hundred kHz) the taps' 10 pF hold that charge, so the tail's FM grows with frequency. `.noise` at the held
bias point does not see this path.

**Fix.** The tail's levels are timed from 50 ns (within 1% of the settled value) and the taps' from 10 ns
(they change under 1% later). The sinusoid is compared with the held step and the difference is printed;
the tail's S_df uses the held step, so above a few hundred kHz it reads low by up to the sinusoid's
difference. After the new gate filter that leaves the tail's jitter term small at every corner (see
vco-tail-noise.md). Measuring the sinusoid at a second frequency would give K_tail(f).
