# Loop bench: settling run still trending at 3 us, and too slow to run

**Seen.** The settling run at tt, started with every filter node 30 mV above the fitted lock voltage and fb 1 ns
ahead of the design's lag, did not lock once the trend bound was in place: over the last 50 periods the error
spread 7.6 ps, but the first and last 10-period means differed by 11.5 ps (the bound is 5 ps). It took 1,495 s
of CPU for 3 us.

**Run.** `ECHLO_LOOP_MODE=settle signoff sim signoff/echlo.toml loop --corner tt --out build/me/loopsettle_tt`,
then scratch copies of its settle deck cut to 0.5 us with one option changed each (`build/me/exp_*`).

**Cause.** Two things. The start put both errors in the direction that charges C1 the wrong way: the loop had to
slow down while C1 started high, so the integral path's slow mode (the R1 C1 zero, about 1.3 us) carried a tail
that the trend bound saw. With the modulator's first periods (reset modulus, pipeline fill) adding about 0.5 ns
of its own, the corrected error moved 1.8 ns, not 1 ns. And `chgtol=1e-15` gave 365 time points a reference
period: the run's cost was set by the edges, not the maximum step.

**Fix.** The run now starts with fb 1.5 ns behind the lag that the pump transfer run measures and every filter
node 30 mV low, so both errors ask the loop to speed up and the slow tail is small; a scratch run of the
phase-domain model showed the trend bound met at 2.0 us this way against 3.0 us the other way. The default
chgtol gives 184 points a period, with fb edges within 6 ps of the fine run over the first 0.5 us; a 1 ns
maximum step moved them by up to 240 ps and was not kept. At 2.8 us the run locked with a spread of 6.9 ps, a
trend of -1.5 ps and a first error 741 ps from the settled one, in 800 s of CPU (`build/me/settle2`, scratch).

**Later.** With fb 2 ns behind the lag and 2.6 us, the settling run met the trend bound at tt (−3.7 ps) and fast
(+2.9 ps) but not at slow (−10.9 ps; `build/old/loop_slow2`, the bench at slow). The phase-domain model with that
run's measured parameters gave −9.5 ps for the same start, and showed that the step which leaves the slow mode at
rest differs by corner: about 2 ns at tt, 1.5 ns at fast and 3 ns at slow, because the 30 mV offset asks a
different frequency error of each (K_vco and the pump current move with the corner). The bench now chooses the
step at each corner with the model and this run's parameters: the model's trend at 1.5 and 3 ns behind,
interpolated to zero, held between 1 and 3.5 ns (`start_phase` in `benches/loop/run.py`, with tests).
