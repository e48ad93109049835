# Model bench: detector run failed at its end with a 20 ps step

**Seen.** With the detector deck cut from three reference periods to two, every corner failed with
"Timestep too small; time = 2.5e-08, timestep = 2.5e-23: trouble with node vk_en#branch", and again at 23 ns
once the stop was moved off the sources' edges.

**Run.** `signoff sim signoff/echlo.toml model --corner tt --out build/model/model_tt` (and slow, fast); then
the run's `detector.sp` by hand with other steps and stop times.

**Cause.** Not traced inside ngspice. With a 20 ps maximum step the run failed at its stop time for 23 and
25 ns and passed for 35 ns; with 10 ps it passed at every stop tried. The 20 ps step was also too coarse:
the three-period run it had passed read the DN width 40 ps shorter than 10 ps and 5 ps do (520 ps against
519 ps at 5 ps, tt, the PFD as it stood then).

**Fix.** Two periods with a 10 ps maximum step, stopped 2 ns before the next edge. The widths of the second,
third and fourth periods agree, so two suffice. The bench stopped with an error each time, as it must; no
figure came out of the failed runs.
