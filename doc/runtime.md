# Run time of the closed loop

The specification lets two runs stand in for the whole transistor loop at a corner where that loop would take
over 30 minutes. We timed the whole loop at tt first (design review R8), and it takes hours, so the loop bench
runs the split run at every corner. This page records the timings; each names its run. All figures are from
the schematic netlists (no layout), one thread a run, on this project's machine with other runs sharing its 8
cores.

## Whole transistor loop

Every analog block as transistors (the kit flip-flops of the PFD included), the modulator
in d_cosim, trap integration with a 7 ps maximum step (about 54 steps a VCO cycle) and KLU.

| run | simulated | time points | CPU | CPU per simulated µs |
|---|---|---|---|---|
| `ECHLO_LOOP_MODE=timing ECHLO_WHOLE_US=0.1 signoff sim signoff/echlo.toml loop --corner tt --out build/signoff/loop_timing` | 0.1 µs | 15,296 | 740 s | 7,400 s |

The CPU figure of that run is the ngspice process's CPU time as `ps` showed it, polled every 5 s until the
process ended (last reading 12 min 20 s at 12 min 22 s of wall time), so it is good to about 5 s. The bench
printed `whole_cpu_s = nan`: it then parsed ngspice's `rusage` line, which these decks, with d_cosim, never
print. The bench now takes the CPU time of the ngspice process from the operating system. That run used
`.option method=trap klu`; the transistor decks now use the Sparse solver (doc/failures/loop-varactor-klu.md),
and the split run's ten transistor cycles, the same netlist under Sparse, took 11,001 s a µs (below).

The bench needs about 3.5 µs at a corner: the 1 ns phase step settles to within 20 ps in about 3 µs with the
loop's 1 MHz bandwidth, and lock is judged over the last 50 reference periods. At 7,400 to 11,000 s a µs
that is 7 to 11 hours a corner, far over 30 minutes, so `make whole-tt` runs it only by hand; it has not been run to the end.

## Split run

From `signoff sim signoff/echlo.toml loop --corner tt --out build/signoff/lock_tt` (the bench's own figures
`settle_cpu_s` and `short_cpu_s_per_us`, the CPU time of each ngspice process):

| run | what is transistors | simulated | time points | CPU |
|---|---|---|---|---|
| settle | bias, PFD, pump, filter (oscillator and dividers are the fitted bench model) | 3 µs | 107,963 | 1,077 s |
| short | every analog block | 0.102 µs (ten reference periods) | 19,332 | 1,125 s (11,001 s a µs) |

The three oscillator fits (40 ns each, in parallel) and the varactor AC run come before these two and take
a few minutes; their CPU time is not printed.

The settling run and the ten transistor cycles run side by side, so a corner takes about the longer of the two
plus the fits.
