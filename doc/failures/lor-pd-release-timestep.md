# Loss-of-reference ring: time step collapsed at the release of power-down

**Seen.** At ff, 1.71 V and 125 C the block deck stopped with "Timestep too small; time = 1.6e-07, timestep =
5e-23: trouble with node vib#branch" at the instant pd fell, so the restart was never measured. The other
eleven crossings ran.

**Run.** `signoff sim signoff/echlo.toml blk_lor_osc --corner tt,slow,fast --at temp=-40,125
--at vdd=1.71,1.89 --out build/pump/lor_cross`, with the first power-down scheme.

**Cause.** The ring had an NMOS pulling its ib node to ground during power-down. Removing that one device, in a
copy of the failing run's deck, made the collapse go away; moving the breakpoint by 1 ns or changing the
source's edge did not. The bias block already stops the current in power-down, so the pull-down only fought the
bias block's output as both came out of power-down together. The exact mechanism was not separated further.

**Fix.** The pull-down on ib is gone; power-down now ties the PMOS starving gates to vdd and holds n5 and out
low. All twelve crossings run, and the ring's static current in power-down is 0.03 to 1.3 nA at the three
corners.
