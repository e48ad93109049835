# Model bench: the divider deck's operating point failed at fast, and the tank never started

**Seen.** In a clean-clone CI run after the retiming converters became AC-coupled, the model bench at fast stopped
with "'d1' is not in list", so bw_min, bw_max, phase_margin and jitter had no figure at fast, and the planted
`cp_reference` fault could not be judged. tt and slow gave their figures.

**Run.** The CI run's `divider_edges` deck (`build/signoff/echlo/spec/model/fast` in the clone) and copies of it
with other solver options (scratch, not kept).

**Cause.** ngspice failed gmin and source stepping on the deck's operating point (a singular matrix at a kit
varactor node and then at a converter's sink gate) and ran the transient anyway from a state in which p and n
sat at 0.452 V and never oscillated. D1 ran on its own at 4.46 GHz with 0.14 V of swing, which the AC-coupled
converter does not follow, so d1 never switched and the edge tracer found no node to hold. Which option set
converges depends on the netlist: with the follower converters the plain options did, and the loop bench's
whole-core options (gmin 1e-10 S, no plain Newton iteration) did not on this deck, while gmin 3e-10 S did.

**Fix.** The bench reads each edge deck's log and takes it only if the operating point was found. The divider
deck tries the plain options, then gmin 3e-10 S, then the loop bench's, and stops with an error if none
converges. With the loop bench's options second, the failed attempts ran the bench at fast past its
30-minute time-out in a clean-clone CI run. An edge whose output does not switch after the settling time now stops the bench with that message.
`tests/test_model_bench.py` holds the log reading and the order of the option sets.
