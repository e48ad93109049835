# Pump bench: oscillator deck stopped on a recovered cosh overflow

**Seen.** The oscillator deck of the pump bench stopped the run with "Error: -794.949 out of range for cosh"
in `b.xvco.xvar5n.bcg`, although the transient had finished and written its table.

**Run.** `signoff sim signoff/echlo.toml pump --corner tt --samples 0 --out build/pump/pump_tt`

**Cause.** The AC runs that give the varactors' load start from an operating point, and a Newton iterate of
that point throws a varactor's internal node far out. ngspice reports the overflow, steps gmin and converges.
It is the case of model-bench-varactor-cosh.md, and it happened with a fresh operating point as well as with
one after the transient. The bench counted every line beginning "Error" as a failure.

**Fix.** `without_recovered` in `benches/pump/run.py` drops such a report only when gmin stepping completes in
the next five lines and nothing there failed; any other error still stops the bench
(tests/test_pump_bench.py holds both cases). The ten mismatch samples then met the same thing in D1's load
resistor: three of them stopped on "Error: -3.52685e+155, 2 out of range for ^ in line b.xd1.xrdn.brbody", each
followed by a completed gmin stepping (`signoff sim -j 1 signoff/echlo.toml pump --out
build/pump/pump_final`, first try). The filter takes the kit poly's power overflow on the same terms, and the
bench now refuses a varactor load outside 0.1 to 20 pF, so an operating point that settled somewhere absurd
still stops it.
