# Loop bench: time step collapse in the kit varactor under KLU

**Seen.** A scratch run of the loop bench's short transistor deck at tt (every analog block as transistors,
`.option method=trap klu`, 7 ps maximum step) stopped at 71.96 ns: ngspice printed "176568 out of range for
cosh" eight times in `b.xcore.xvco.xvar2p.bcg`, then "Timestep too small ... trouble with node
xcore.xcoil.ln". The same deck with a smaller phase offset had run through, and the div bench at fast died the
same way in the same varactor at 152 ns (div-klu-varactor-step.md).

**Run.** `benches/loop/run.py`'s short deck written into `build/scratch/short_try/` from the fitted figures of
`signoff sim signoff/echlo.toml loop --corner tt --out build/signoff/lock_tt`, run with `ngspice -b` and the
`.spiceinit` of that run; then two copies differing only in the `.option` line.

**Cause.** The kit's `sky130_fd_pr__cap_var_lvt` is a charge expression with log(cosh(v/0.125)) terms, which
ngspice builds from a behavioural source and a 1 H inductor (`bcg`, `lcg`). At a very short step forced by an
event (in the div bench, a 25 fs step before a code change from d_cosim), a Newton iterate under KLU put
kilovolts across the varactor's internal nodes, where cosh overflows, and the step was cut until it collapsed.
Which step started it in the short deck was not traced.

**Fix.** Decks with the transistor oscillator (the fits and the transistor runs) use `.option method=trap
sparse`, as the div bench does: that copy ran to the end (19,271 time points, every period counted right).
Gear with KLU also ran through (21,897 points) but the project keeps trap. Sparse takes about 30% longer than
KLU. The settling run, which has no varactor, keeps KLU.
