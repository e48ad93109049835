# Loop bench: the ten transistor cycles started 20 mV off the settled vctrl

**Seen.** At tt the ten cycles counted every period right, but the start gaps were 20.8 mV in vctrl and −84 ps
in fb's lag against the settling run's final state, both far over the 2 mV and 20 ps bounds, and the charge after
the −200 ps step had the wrong sign (`locked = 0`).

**Run.** `signoff sim signoff/echlo.toml loop --corner tt --out build/me/loop_tt` (now `build/old/loop_tt`), its
short run's waveform read at 0.5 to 1 ns intervals.

**Cause.** The filter nodes start from the settled values by `.ic`, and the tank starts from rest. As the tank's
swing grows, the varactors' mean charge moves, and vctrl, held only by C3 and R3 against 2.5 pF of varactors,
takes the difference: it rose 25 mV within the first nanosecond and sat 13 mV high by 2 ns, then decayed through
R3 into vcp over the whole run. The oscillator ran about 2 MHz fast through the catch, which moved fb, and the
loop spent the cycles correcting that instead of the steps.

**Fix.** A 4 ns run of the same deck measures the step (vctrl's mean over 2.5 to 4 ns against its initial value:
12 mV at tt and 17 mV at fast with the first fits, 30 mV at tt, 36 mV at slow and 19 mV at fast with the fits of
loop-fit-held-levels.md), and the ten cycles start vctrl that much lower. The first run costs about 100 to 160 s
of CPU, most of it the operating point.

**The operating point at fast.** At fast the whole core's operating point under these initial conditions
failed dynamic and true gmin stepping and source stepping (singular matrix at a converter node or a varactor
node). 10 GOhm shunts (`rshunt`), which let the div bench converge, made it converge here too, but they reach
the kit varactor's internal nodes: the tank then ran at 2.80 to 2.83 GHz at every corner where the fit gave
2.635 GHz (`build/me/loop_C/spec/loop/C/short/start_wave.txt`), so they were taken out again. `gminsteps` and
`srcsteps` of 40, `itl1` of 1000 and initial filter voltages moved by 0.3 mV either way did not converge either
(scratch copies of the fast start deck, not kept). `gmin=1e-10` (the junction conductance ngspice adds, 1e-12
by default) converges it: true gmin stepping completes at fast, and one fit level at tt ran at 2.635954 GHz
against 2.635958 GHz without it. The plain Newton iteration that ngspice tries before gmin stepping then threw
the varactor's cosh out of range (1.8e18 at tt, -2595 at fast) in the divider run, which the runner rightly
refuses; `noopiter` skips that iteration, and gmin stepping completes with no error at tt and fast (scratch
operating points of the divider run, `build/me/loop6_fit_tt` and `loop6_fast`). Every whole-core deck (the
divider run, the tank's start, the ten cycles and the whole loop) now runs with
`.option method=trap sparse gmin=1e-10 noopiter`.
