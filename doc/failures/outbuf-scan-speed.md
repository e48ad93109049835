# Output buffer bench: pulse scan too slow

**Seen.** The first version of the block bench finished its transient (about 13,000 time points, four
copies of the buffer) in under three minutes at tt, then spent more than ten minutes in the pulse scan
of its `.control` section without finishing, and the run was stopped.

**Run.** `signoff sim signoff/echlo.toml blk_outbuf --corner tt --out build/signoff/ob_tt`.

**Cause.** The scan walks each output point by point in an ngspice `while` loop. Every vector that the
loop reads or writes is looked up by name in the current plot, and the plot held every node and device
current of the four copies. A small deck showed the effect: 2,000 iterations took 0.5 s with three
vectors in the plot and 12 s with 2,000.

**Fix.** The bench saves only what the scan and the measures read (the four outputs, `gate_en`, the
supply and its current) before `tran`. The whole run, scan included, then takes about three minutes.
