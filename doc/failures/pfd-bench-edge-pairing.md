# PFD bench: the detector paired the wrong edges

**Seen.** At the −1 ns offset the bench printed a negative up width and, at the other offsets, up widths near
9 ns, as if every feedback edge arrived almost a period late.

**Run.** `signoff sim signoff/echlo.toml blk_pfd --corner tt --out build/signoff/pfd_tt`, first version of the
feedback PWL.

**Cause.** The first feedback edge came at 14 ns while the reference had already risen at 5 ns. The up flop set
at 5 ns and was reset only when that late feedback edge arrived, so from then on the detector compared each
reference edge with the following feedback edge. A tristate PFD keeps such a pairing. The PWL edges were also
placed 60 ps early, as the time of their start rather than of their midpoint.

**Fix.** The feedback now starts with one cycle aligned to the reference, and every PWL edge starts where the
reference pulse's edge starts. At zero offset the up and dn widths then agree within 0.5 ps.
