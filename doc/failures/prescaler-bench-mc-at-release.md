# Prescaler bench: out stuck high with mc held high through the release

**Seen.** In the first prescaler bench, the run at 2.70 GHz with mc held high from the start gave one rise of
out, 0.5 ns after hold fell, and out then stayed high to the end of the 28 ns run. The two runs with mc low
counted 22 periods of 4 cycles each, all right.

**Run.** `signoff sim` of the prescaler bench at tt (`build/h11/try1`), then a 9 ns scratch copy of its deck
that also wrote the selects and the select clocks (`build/h11/scratch/step_tt`).

**Cause.** The mux's select clocks are NORs of a phase and the reset, so every clock whose phase is low rises
as hold falls. With mc already high, that edge set sel0 next to the starting sel1, and two adjacent selects
stepped on together from then on. Two selects one phase apart keep out high for 3 T of every 4, and since
the pair steps by one phase every 3 T, the low T never comes. This does not arise in the divider, where
the counter clears its own mc while hold is high.

**Fix.** The bench holds mc low through the release and raises it at 6 ns, which is 0.9 ns after hold falls at
slow, 1.2 ns at tt and 1.4 ns at fast (prescaler-bench-short-hold.md moved the release). The measurement counts from the first output period that starts after mc rises, and it fails a
run where mc rises less than 0.5 ns after hold falls.
