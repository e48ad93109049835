# Model bench: oscillator runs read 4 MHz off with vctrl behind R3

**Seen.** The first oscillator deck of the model bench, band 12 at 0.85 V at tt, read 2.6205 GHz over 12
cycles after 4 ns, where a scratch deck with vctrl on a plain source had read 2.6164 GHz.

**Run.** `ngspice -b osc.sp` on decks written by `benches/model/decks.py` into `build/model/scratch/decks/`
from the header and cells of `signoff sim signoff/echlo.toml model --corner tt`.

**Cause.** The deck fed vctrl through R3 (15 kOhm) and C3 (1.5 pF), as the tuning sweep does. As the tank
starts, the varactors' average charge changes with the swing, and that charge flows through R3, so vctrl
itself moves with a 50 ns time constant. The tuning sweep waits 20 ns; the model bench times the tank after
3 to 4 ns to keep within its CPU allowance.

**Fix.** The oscillator decks hold vctrl at the varactors with the source itself. The two decks then agree
within 2 MHz, which is the trap integrator's own spread at a 7 ps step (about 0.1% of the frequency at 55
steps a cycle); the gain, a difference of two points in one run, is not moved by it.
