# Run time

CI runs `signoff run` on every configuration, which runs every bench of `signoff/echlo.toml` at tt, slow and
fast and each planted fault in a copy of the project. The aim is 30 minutes on 8 cores and at most 200 CPU-minutes
for the whole run, so that it also lands within 120 minutes on a 2-core machine. The whole run misses that aim
by about half again, almost all of it in the loop bench's ten transistor cycles; this is on the open list
(`cpu-budget`).

All figures are from the schematic netlists (no layout), one ngspice thread a run, on this project's machine
with other runs sharing its 8 cores, so they carry some tens of percent of spread.

## By bench

CPU seconds of one run at each corner. Each names where it was read: the bench's own figure (`cpu_s`, the
CPU time of its ngspice processes) or `/usr/bin/time` around `signoff sim` (user and system time of the whole
command and its children).

| bench | tt | slow | fast | source of the figure |
|---|---|---|---|---|
| loop | about 3,500 | ten cycles of this version not run to the end | stops before its ten cycles | the bench's `cpu_*_s` figures: fits 418 s, settle 558 s and ten cycles 2,563 s at tt in `build/old/loop_tt3`; settle 931 / 828 / 1,036 s in `build/me/loop_C` (tt / slow / fast, with other runs sharing the machine) |
| div | 491 | 417 | 760 | `/usr/bin/time`, `build/h10/div_C` (doc/failures/div-bench-cpu.md) |
| vco | 288 | 228 | 241 | the bench's `cpu_s`, doc/failures/vco-bench-cpu.md |
| pump (10 mismatch samples) | 538 | 653 | 714 | `/usr/bin/time`, `build/me/pump_C` |
| gate | 150 | 116 | 204 | `/usr/bin/time`, `build/me/gate_C` |
| model | 108 | 83 | 161 | the bench's `cpu_ngspice_s` and `cpu_model_s`, `build/me/model_C` |
| relock | 181 | 170 | 189 | the bench's own count of its ngspice runs, `build/h9/relock_C` (doc/failures/relock-bench-cpu.md) |
| logic (once) | 275 | | | `/usr/bin/time`, doc/logic.md |

The planted faults run their check again in a copy: `cp_reference` the model bench, `div_one_edge` the div bench
(537 s at tt, `/usr/bin/time` on a patched copy, with 5 ratio errors) and `lor_threshold` the logic bench.

## The closed loop

The specification lets two runs stand in for the whole transistor loop at a corner where that loop would take
over 30 minutes. The whole loop at tt, every analog block as transistors with the modulator in d_cosim, took
740 s of CPU for 0.1 µs (7,400 s a µs, KLU; the transistor decks now use Sparse, which is about 30% slower,
doc/failures/loop-varactor-klu.md). The bench needs about 3 µs at a corner, so the whole loop would take 7 to
11 hours a corner; `make whole-tt` runs it only by hand, and it has not been run to the end.

The split run's parts, each a single ngspice run after the other:

| part | what is transistors | simulated | CPU at tt |
|---|---|---|---|
| choices and fits | oscillator, bias, D1 and the divider; pump and filter | about 15 short runs | 418 s (before each level became its own run) |
| settle | bias, PFD, pump and filter (oscillator and dividers are the fitted bench model) | 2.6 µs | 558 to 931 s |
| short | every analog block | 4 ns for the tank's start, then 0.11 µs (the catch and ten reference periods) | 2,563 s |

The ten transistor cycles cost about 115 ms of CPU a time point, at about 5 ps a point with the tank's 2.6 GHz
swing resolved; the kit's varactor model keeps them on the Sparse solver. With the loop at about 3,500 s a corner,
the whole sign-off run comes to roughly 250 to 300 CPU-minutes, over the 200 that it should take.
