# Run time

CI runs `signoff run` on every configuration, which runs every bench of `signoff/echlo.toml` at tt, slow and
fast and each planted fault in a copy of the project. The aim is 30 minutes on 8 cores and at most 200 CPU-minutes
for the whole run, so that it also lands within 120 minutes on a 2-core machine. The whole run misses that aim:
the loop bench alone takes 187 CPU-minutes over its three corners, the model bench about 53, and the whole run about 370. This is on the
open list (`cpu-budget`), with the attempts below.

All figures are from the schematic netlists (no layout), one ngspice thread a run, on this project's machine
with other runs sharing its 8 cores, so they carry some tens of percent of spread.

## By bench

CPU seconds of one run at each corner. Each names where it was read: the bench's own figure (`cpu_s`, the
CPU time of its ngspice processes) or `/usr/bin/time` around `signoff sim` (user and system time of the whole
command and its children).

| bench | tt | slow | fast | source of the figure |
|---|---|---|---|---|
| loop | 3,736 | 3,376 | 4,084 | the bench's `cpu_*_s` figures, `build/me/loop6_tt`, `loop6_slow`, `loop6_fast` (three corners run at once): fits and set-up 180 / 174 / 172 s, divider run 470 / 451 / 397 s, settle 608 / 573 / 646 s, ten cycles with the tank's start 2,478 / 2,178 / 2,870 s |
| div | 491 | 417 | 760 | `/usr/bin/time`, `build/h10/div_C` (doc/failures/div-bench-cpu.md) |
| div at −40 °C (row `divider_slow_cold`, slow corner only) | | 176 | | `/usr/bin/time` (user and system), `build/cold/div_cold` |
| vco | 288 | 228 | 241 | the bench's `cpu_s`, doc/failures/vco-bench-cpu.md |
| pump (10 mismatch samples) | 538 | 653 | 714 | `/usr/bin/time`, `build/me/pump_C` |
| gate | 150 | 116 | 204 | `/usr/bin/time`, `build/me/gate_C` |
| model | 996 | 993 | 1,198 | the bench's `cpu_ngspice_s` and `cpu_model_s` (918 + 78, 926 + 68, 1,132 + 66), `build/me/model_C` (three corners at once): the tuning of three bands at 0.05 V steps about 530 s, the slow noise's held steps about 150 s; the 2 MHz sinusoid that checks the tail's step (about 290 s) runs in the `char_slow_noise` bench, by hand |
| relock | 181 | 170 | 189 | the bench's own count of its ngspice runs, `build/h9/relock_C` (doc/failures/relock-bench-cpu.md) |
| logic (once) | 118 | | | the bench's `cpu_s`, `build/me/logic` |

The drawn prescaler's configuration, `signoff run signoff/prescaler.toml` (`build/signoff/prescaler`, its three
corners at once) took 1,203 CPU-s in all (bash's `time` around the command: 1,191 s user, 12 s system). Drawing
the GDS takes 2 s, DRC 12 s, LVS 5 s, the extraction 5 s and the planted fault, which reruns LVS alone, 7 s of
wall time, so the `prescaler` bench on the extracted netlist takes about 390 CPU-s a corner.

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
| choices and fits | oscillator, bias and D1; pump and filter | about 15 short runs | 180 s |
| divider run | the whole analog core, pump off | 30 ns | 470 s |
| settle | bias, PFD, pump and filter (oscillator and dividers are the fitted bench model) | 2.6 µs | 608 s |
| short | every analog block | 4 ns for the tank's start, then 0.11 µs (the catch and ten reference periods) | 2,478 s |

All from `build/me/loop6_tt`. The loop runs on the present circuits (`build/cold/loop_C`, four corners at once with
div and prescaler runs beside them) gave smaller figures by the bench's own count: 1,410 / 1,313 / 1,731 CPU-s at
tt / slow / fast in all, of which the ten cycles took 868 / 820 / 1,166 s. Why they differ from the table has not
been looked into, and the table keeps the earlier runs until a clean-clone CI run gives each bench's time.

The ten transistor cycles cost about 115 ms of CPU a time point, at about 5 ps a point with the tank's 2.6 GHz
swing resolved; the kit's varactor model keeps them on the Sparse solver. With the loop at 3,400 to 4,100 s a
corner, the benches and faults of the table above add up to about 19,500 CPU-s (324 CPU-minutes), over the 200
that the whole run should take.

## Attempts at the budget

1. **Both reference steps in one ten-cycle run** (design review U4): one transistor run a corner in place of
   two (each 2,200 to 2,900 s). Kept.
2. **KLU for the transistor decks**: about 30% faster than Sparse, but the kit varactor's internal nodes went out
   of range at a 25 fs step in the ten cycles (doc/failures/loop-varactor-klu.md). Not kept.
3. **A longer largest step in the settling run**: 200 ps, 500 ps and 1 ns took 646, 625 and 566 s at fast
   (scratch copies of `build/me/loop6_fast`'s settle deck, `/usr/bin/time`, not kept). The run's steps are set by
   its 257 reference edges and the pulses around them, not by the largest step, so 12% at most. Not kept.

What is left is the ten cycles on every analog block at three corners, which the split run requires: 7,500
CPU-s, over 60% of the budget by themselves, at about 115 ms of CPU a time point with the tank's 2.6 GHz resolved.
The whole run stays over 200 CPU-minutes until those cycles cost less, and the open list says so.
