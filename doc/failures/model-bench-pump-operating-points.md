# Model bench: pump currents took 36 s of CPU

**Seen.** The pump-current deck of the model bench took 36 s of CPU at tt, a fifth of the bench's allowance,
for six codes in three states at three output voltages. A deck with all 18 pumps in one netlist took 258 s.

**Run.** `signoff sim signoff/echlo.toml model --corner tt --out build/model/model_tt`, and scratch decks in
`build/model/scratch/decks/` (`pump2.sp`, `pumpall.sp`, `pd1.sp` to `pd5.sp`).

**Cause.** Every new operating point of the pump with its bias needs dynamic gmin stepping, about a second
each, whether it comes from `op` after an `alter`, from the next point of a `dc` sweep (steps of 0.05 V
included) or from a nested sweep. A transient from one operating point avoids it, but the UP current was
still creeping by 0.4% 130 ns after a switch.

**Fix.** Fewer points. The lowest, centre and highest codes in use are measured at vmid with UP off and on
(one nested sweep each), and codes between them are interpolated straight: with every code in use measured,
I_up followed the code within 0.001% and the bleed within 0.4% at tt. The centre code is also measured at
the control range's ends and with DN on, and the other codes take its change over the range and its DN to
UP ratio.
