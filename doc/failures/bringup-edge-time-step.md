# Loop bring-up: feedback edges blurred by the time step

**Seen.** With a 40 ps edge ramp in the oscillator-and-divider model, the buffered fb edge moved by 1.1 ps rms
against the ramp's own crossing at a 20 ps maximum step (0.3 ps with a 150 ps ramp). In the closed loop of step a,
the corrected-error spread was 2.6 ps at a 20 ps maximum step but 15.2 ps at 50 ps.

**Run.** Scratch deck of the model alone over 1 us at tt, and step a (`signoff sim signoff/echlo.toml bringup_a
--corner tt`) copied to scratch folders and run for 4 us with `tran 10p 4u 0 20p` and `tran 10p 4u 0 50p`.

**Cause.** A B-source ramp sets no breakpoint, and with the default `chgtol` of 1e-14 C the truncation-error
control never shortens a step for nodes of a few fF. Switching inverters were solved at the maximum step.

**Fix.** The model's ramp spans 300 ps, so it is sampled at several points, and the decks set `chgtol=1e-15`, so
the edges of small nodes set the step. Over 4 us at a 200 ps maximum step (50 a reference cycle), step a then
took 71,000 time points and locked with a spread of 3.2 ps. `chgtol=1e-16` gave 2.0 ps with 102,000 points, and
in step c it took 75% more time points over the first 200 ns, so 1e-15 was kept.
