# Loop bench: the fitted oscillator ran 5 MHz slow against the loop's own

**Seen.** With the ten transistor cycles started on the settled vctrl (the tank-start step taken out,
loop-short-start-step.md), vctrl's mean at the first compared edge was within 2 mV of the settling run's, yet
fb came 68 ps early and the pump pulled vcp 40 mV down over the ten cycles: the transistor tank ran several MHz
faster than the fitted curve at the same vctrl.

**Run.** `signoff sim signoff/echlo.toml loop --corner tt --out build/me/loop_tt` (now `build/old/loop_tt3`), then
two copies of its fit deck (`/tmp/fitx`, not kept): one with vctrl held at the lock voltage for 60 ns from its own
operating point, one with vctrl fed through 8 kOhm and C3 as in the loop.

**Cause.** Two effects. The fit stepped vctrl through five levels 5 ns apart in one run; after each step the
varactor gates and taps settle for tens of ns (vco-bench-vctrl-step.md), so every level read low: held from its
own operating point the tank ran at 2.6384 GHz where the fit gave 2.6350 GHz. And the fit held vctrl with an
ideal source, where the loop feeds it through R3 with C3 and the varactors on it: the tank's swing then puts
about 31 mV of ripple on vctrl, and the tank ran another 1.5 MHz faster at the same mean vctrl.

**Fix.** Every oscillator run of the bench (band search counts, gain counts, the fit and the divider's timing)
runs each vctrl level as its own transient from its own operating point, with the filter on vctrl and the level
set through 200 Ohm, which sets the mean within a nanosecond and leaves the ripple to C3 and the varactors, as in
the loop. The vco bench already drives vctrl this way.
