# Div bench: CPU time over its allowance

**Seen.** The div bench with the LC oscillator took well over 5 CPU-minutes at tt (18 minutes at fast). Driven
from a CML stage, with the new converters and release logic, a first copy took 350 s of CPU for 30 ns: about
30 minutes for the 154 ns it simulated. At fast the operating point failed dynamic gmin, true gmin and source
stepping before it converged (about 6,000 iterations, 55 s).

**Run.** `signoff sim signoff/echlo.toml div --corner C --out build/div/div_C` under `/usr/bin/time`, and scratch
copies of the deck with `rusage all` (`build/div/scratch`), with other runs sharing the machine.

**Cause.** The divider is about 1,150 MOS (pcount 578, the six converters 53 each). A Newton iteration costs
about 12 ms, a time point takes 4 to 5 iterations at tt and slow and 8 to 11 at fast, and expanding the kit's
device subcircuits takes about 45 s before the run starts. Why fast needs twice the iterations was not traced;
it is the counter together with the prescaler, as neither alone shows it.

**Fix.** The oscillator is replaced by a CML stage from a sine source (`benches/div/driver.sp`); the bias block
runs from the operating point with its power-down low, so the release comes at 2 ns instead of 12; eleven judged
periods hold every modulus and both directions of 22 <-> 30 and 23 <-> 29 (thirteen before); each code comes
through one kit inverter. KLU (the varactors that made Sparse necessary are gone) cut factor and solve time from
17.8 s to 2.7 s for the same 4 ns; a 20 ps step limit took half the iterations of 7 ps, where 25 ps took more at
fast; rshunt of 1e10 Ohm let the operating point converge at fast in 665 iterations. The edges moved by under 10
ps against the 7 ps run. reltol 3e-3 brought tt to 360 s, but it let a source corner collapse the time step in the
restart deck (div-restart-breakpoint.md) and is not used.

The bench first fed the divider from fixed 20 uA sources in place of the bias block. Those sources left D2 too
little swing at ff and 125 C (div-restart-fixed-references.md), so the bench now places the bias block, which
adds 41 devices to the divider's 1,150. Its cost is within the spread between runs. At tt the deck with fixed
sources took 520 s, run beside the bias block's 491 s on the same machine (`build/h10/scratch/fixed_tt`,
`build/h10/div_tt`). At fast the bench took 760 s, against 706 s with fixed sources in an earlier run under
another load. The bias block gives 20.0, 20.9 and 20.4 uA at tt, slow and fast (operating point,
`build/h10/scratch/op_C`), so the figures hardly move. At tt the window slack was 0.418 T with fixed sources
and 0.419 T with the block.

| corner | CPU (s) | ratio errors | window slack (T) | deselect slack (T) | run |
|---|---|---|---|---|---|
| tt | 491 | 0 of 11 | 0.419 | 0.285 | `build/h10/div_tt` |
| slow | 417 | 0 of 11 | 0.315 | 0.148 | `build/h10/div_slow` |
| fast | 760 | 0 of 11 | 0.504 | 0.394 | `build/h10/div_fast` |

These are schematic runs of `signoff sim signoff/echlo.toml div --corner C --out build/h10/div_C` under
`/usr/bin/time` (user and system), with other benches sharing the machine. The bench is still over 6
CPU-minutes a corner at tt and fast.
