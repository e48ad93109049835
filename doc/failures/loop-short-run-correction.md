# Loop bench: short transistor run judged the correction on a rippling vctrl

**Seen.** In the split run at tt (`signoff sim signoff/echlo.toml loop --corner tt --out build/signoff/lock_tt`),
the ten transistor cycles counted every period right (26, 26, 26, 26, 26, 27, 26, 27, 25, 27 VCO cycles, as the
modulator set them), but the mean of vctrl over periods 2 to 10 lay 11.9 mV under its start although fb started
0.5 ns late, so `short_correction_right` was 0 and the loop was not judged locked. The settling run of the same
command locked (spread 6.6 ps).

**Cause.** In the bench. vctrl carries each pulse's ripple, about ±20 mV through C2 and R3 into the varactors,
so a mean over periods against a start value depends on where the window falls in that ripple; and the pump's
bleed drains C2 for the 21 ns before the first reference edge, which C1 then refills through R1 (31 ns) during
the window. A start 0.5 ns behind the bleed's lag was also only about 0.3 ns behind the lag that the transistor
pump and detector settle at (1.38 ns in the settling run).

**Tries.** Scratch runs of the short deck at tt (`build/scratch/short_try/`, the deck that `benches/loop/run.py`
writes, from the fitted figures of the run above). Reading C1's node alone at the feedback edges, with fb 1.5 ns
behind the bleed's lag and the pump enabled 2 ns before the first reference edge, gave 3.1 mV; with 3 ns, 5.3 mV.
Most of the charge was still on C2, and C1 and vctrl stayed flat for the first four periods after the pump's
enable, so the pump takes some tens of ns to deliver after `en` (not yet measured on its own deck; the wake
sequence must allow for it).

**Fix.** The pump is on from the start again; fb starts 3 ns behind the bleed's lag; and the correction is the
net charge on the filter's capacitors (C1, C2, C3 at their drawn values and the varactor load from the bench's
AC fit), read at the second and the last feedback edges, which no redistribution inside the filter changes.
Its floor is 0.6 pC, the 5 mV on C1 of the first floor. `tests/test_shortrun.py` has cases with charge moved
from C1 to C2 and with bumps inside each period, which must give no correction.
