# Relock bench: detector run lost its last time step at 125 C

**Seen.** The relock bench at tt and 125 C stopped in its detector run (the PFD's reset delay) with
`Timestep too small; time = 2.5e-08, timestep = 2.5e-23`, using the model bench's detector deck. After that
deck was changed to stop at 23 ns (doc/failures/model-bench-detector-stop.md) it failed the same way at
`time = 2.3e-08`.

**Run.** `signoff sim signoff/echlo.toml relock --corner tt --out build/gate/relock_tt`, then the same deck
alone in ngspice with the stop moved: 22.0 and 22.5 ns ran, 23.0 and 23.1 ns failed.

**Cause.** The failure sits on the stop time itself, not on a source edge. ngspice's last step toward the
stop shrank below its least step and the run was abandoned, which depends on the step sequence just before
the stop.

**Fix.** The relock bench has its own detector deck, with the pump itself as the PFD's load and a stop 7 ns
after the second reference edge, and it fails with the error if ngspice stops short again. The model bench
keeps its deck; its 23 ns stop is listed as a risk at 125 C.
