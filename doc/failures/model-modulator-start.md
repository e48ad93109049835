# Model: the bit-true modulator run carried its own start-up

**Seen.** At slow, the modulator's phase noise from the bit-true run stood at −98.5 dBc/Hz at 10 kHz and
60 dB over the linear (2 sin πf/f_ref)⁴ shape in the run's lowest Welch bin, where the LSB dither alone
gives about −126 dBc/Hz.

**Run.** `signoff sim signoff/echlo.toml model --corner slow --out build/model/model_slow`, then
`model.noise.modulator_noise` by hand with 600 and 2000 periods of settling.

**Cause.** The MASH starts from reset with three zero outputs, so the divider's mean phase moves by about one
VCO cycle in the first periods. The loop settles that through its slow mode (the C1 R1 zero, about 1.7 µs at
slow), and 600 periods of settling left a few ps of tail inside the recorded run. Welch's linear detrend
does not remove an exponential.

**Fix.** The modulator is clocked 64 times before the loop starts and the run settles for 2000 periods
before it is recorded. The lowest bin fell by 17 dB at the same settings. Below the run's second bin the
bench continues the spectrum as 1/f², the dither's random walk.
