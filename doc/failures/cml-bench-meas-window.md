# cml_div2 bench: phase spacing of -385 ps

**Seen.** The first bench printed spacing_01_ps = -385, spacing_30_ps = 1926 and ph0_duty_pct = 25, while the
waveforms showed four phases one input period apart with 50% duty cycle. Run:
`signoff sim signoff/echlo.toml blk_cml_div2 --corner tt`.

**Cause.** Each `meas ... rise=N td=T` window opened 1 ps before the edge it was meant to find. ngspice returned
that edge for rise=1 but skipped it when counting to rise=2, so the second edges came one cycle late.

**Fix.** Every window opens half an input period before the edge it looks for, and only rise=1 is used.
