# PFD: kit transistors written as MOS elements

**Seen.** The first `blk_pfd` run at tt stopped before the transient with "could not find a valid modelname"
for every transistor of the output drivers and of the bench's switch loads.

**Run.** `signoff sim signoff/echlo.toml blk_pfd --corner tt --out build/signoff/pfd_tt`

**Cause.** The kit's `sky130_fd_pr__*` transistors are subcircuits wrapping the BSIM4 model, so an `m` element
cannot name them. The bench's loads also used `pfet_01v8_lvt` at 0.15 um, below that device's 0.35 um minimum.

**Fix.** Every kit transistor is instantiated as `x<name>`. The steering switches, and their copies in the
bench, are `pfet_01v8` at 0.15 um. Note that `mult` on these subcircuits only scales the mismatch term and not
the current, so widths are scaled with `w` and `nf`.
