# vco bench: over its CPU allowance

**Seen.** The first pass's bench took 365 to 690 CPU-s a corner against 300 (5 CPU-minutes). The first
version of this bench, one run a point at 4.3 ns, took 378 s at tt.

**Run.** `signoff sim signoff/echlo.toml vco --corner tt --out build/vco2/vco_tt`, timed with
`/usr/bin/time -v`; CPU per part from scratch decks in `build/vco2/s/` (`zz/`, `lin/`, `opt_*/`).

**Cause.** A run costs about 1.2 s to load the kit, 0.25 s for its operating point and 1.2 s a
simulated ns; 84 runs are needed (64 band ends, 9 gain points, 6 drift points, 4 pushing points, one long
run). The kit's xhigh_po resistor is a behavioural source, and the 27 in the bench take 36% of the
transient's CPU.

**Fix.** Each run lasts 1.1 ns and four periods of its band's lowest frequency (2.7 to 3.0 ns), reads its
figures from the last two periods, steps at 50 a period of the band's highest frequency, and uses
`reltol=0.005` (the same frequencies to 10 kHz as the default in a scratch comparison). Runs that ask the
same point share it. The runs start with the tank's expected energy on its running common mode
(vco-bench-start-common-mode.md). CPU of the final bench, schematic:

| corner | runs | CPU (s), signoff's user time |
|---|---|---|
| tt | 84 | 288 |
| slow | 82 | 228 |
| fast | 82 | 241 |

Scratch runs made outside signoff without its `.spiceinit` stopped at slow with "Pclm is not positive" in
the bias block's 0.42/20 um PMOS, and read different currents: every scratch deck since sets
`SPICE_USERINIT_DIR` to a folder holding signoff's `.spiceinit`.

The bench now adds the lock windows of the first and last band in use: vmid, then the 0.05 V grid over
f(vmid) +- 27 MHz with a step to spare, in two or three more rounds of the same two sessions. Those cost
18 to 42 runs a corner, and each run costs about a quarter more than before with the new taps (a 23-point
sweep of band 16 at tt took 41 s against 33 s, from `build/taps/s/cpu_a` and `cpu_d`; the filter resistors
and the foot diode alone do not explain it). Measured with the machine shared, against 92 s for the
previous bench at tt in the same hour (`build/taps/base_vco_tt`):

| corner | runs (lock windows) | CPU (s), the bench's cpu_s | run |
|---|---|---|---|
| tt | 126 (42, three bands) | 211 | `build/taps/vco_tt` |
| slow | 113 (31) | 166 | `build/taps/vco_slow` |
| fast | 100 (18) | 171 | `build/taps/vco_fast` |

With the uneven taps and the sink on tref, measured with the machine shared by other runs:

| corner | runs (lock windows) | CPU (s), the bench's cpu_s | run |
|---|---|---|---|
| tt | 112 (28) | 188 | `build/taps2/vco_tt` |
| slow | 112 (30) | 196 | `build/taps2/vco_slow` |
| fast | 103 (21) | 172 | `build/taps2/vco_fast` |

The table runs (`VCO_TUNING_DOCS` set, every band at vmid and bands 0, 16 and 31 on the whole 0.05 V grid)
took 326 / 334 / 312 s (`build/taps2/table_C`).
