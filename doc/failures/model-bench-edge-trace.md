# Model bench: edge traces that left the timing path

**Seen.** Traced back from the converter's d1 output at tt, the path went from the follower's output sp to the
sink's gate gsp, then through the kick capacitor to D1's in output and into D2's clock input, and never reached
D1's latch. From the fabric clock it took D1's Q outputs as two separate nodes 30 ps apart. In the counter and
the converter, stack nodes (a NOR's series node, a NAND's inner node) took 480 to 675 fs each.

**Run.** `benches/model/edges.py: trace` on the divider and counter runs at tt (`build/model/scratch/div`,
`build/model/rp1`).

**Cause.** A node coupled through a capacitor crosses with the node that drives it, so "the neighbour that
crossed last" picked couplings as drivers. The single-ended crossings of a CML pair lie up to 30 ps apart when
their loads differ, so a fixed time gap could not pair them. A stack node's slope is shallow and its charge is
not what times the output.

**Fix.** Capacitors are no drivers, and a resistor is followed only into a node that no transistor drives (a
gate fed through its coupling network); a candidate that nothing switching drives is skipped. The two drains of
a differential pair (sources on one node that is not a supply) are one crossing. A node that drives no gate is
passed through to what drives it. The d1 path now runs converter, D1's I latch, D1's clock gate, tank, and the
dividers' term fell from 0.254 to 0.072 ps at tt.
