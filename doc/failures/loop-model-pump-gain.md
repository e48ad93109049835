# Loop bench: model's step response slower to match with the pump's DC currents

**Seen.** The phase-domain model, run with the currents of the pump measured at DC (out held at the lock
voltage), differed from the settling run's corrected error by 20.4% (the specification's limit is 20%). It
started 220 ps further from lock than the run did and then settled faster.

**Run.** The settling run of `build/me/settle2` (scratch, tt), compared through `benches/loop/agreement.py` with
`model.phasestep.phase_step_response`.

**Cause.** The transistor loop settled with fb 1.418 ns behind the reference, where the DC currents and the
PFD's reset delay put the balance at 1.20 ns: the pump's charge per pulse is not I_up times the pulse width, as
the steering switches and the replica amplifier take part of each pulse. Fitting the model's gain showed the
transistor loop behaving like about 0.85 of the DC gain.

**Fix.** The bench runs the PFD and pump with the output held at the lock voltage and fb lagging by six set
widths, and fits the charge a period against the width: its slope is the pump's gain as the loop sees it and
its zero the lock's lag (144.1 uA and 1.366 ns at tt). The model takes that line, and the settling run places
its first fb edge from that lag. The same comparison then gave 14.7%.
