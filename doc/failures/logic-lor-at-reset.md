# Loss-of-reference flag right after reset

**Seen.** In the first whole run of the logic bench, the cold start at N = 26.65 did not lock within 150 µs,
and the cold starts that did lock took 101 µs in some cases and 111 µs in others. A vctrl trace of the 26.65
start showed the search beginning after 10 µs of force instead of 20 µs.

**Run.** `python3 benches/logic/run.py` (build/logic/run), then a plain Icarus testbench printing the
sequencer's states after reset.

**Cause.** The reference toggle is held in reset until the reference domain's reset synchroniser lets go, two
reference edges after reset, while lor_detect was counting quiet ring samples from its own release. At the
default threshold of 6 it raised lor about 15 ns after reset. The sequencer then went from LOST straight to a
search, skipping the 64-period bias wait, and the N written during that time cancelled the search and started it
again with the short settling time.

**Fix.** Until the toggle first moves after reset, lor_detect flags only after a full quiet count (15 samples);
the sequencer returns from LOST to BIAS when the oscillator was never started; and a search restarted by a write
keeps the cancelled search's settling time. The bench's loop driver also now takes the reference grid from a
real reference edge (see logic-bench-reference-grid.md), the other difference between the whole run and the
26.65 case run alone, which locked.
