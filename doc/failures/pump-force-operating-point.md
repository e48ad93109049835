# Pump: operating point far outside the rails with out held by the force alone

**Seen.** An operating point of the pump with force asserted and out held only by the force switch settled at
vmid 4.34 V, vlow 15.9 V and the ladder's footer drain at −8.3 V, drawing −254 mA from the supply (fast
corner). At slow the same point gave out 1.97 V; at tt it was right. Holding out through 100 MOhm to 0.85 V did
not help at fast.

**Run.** A scratch deck of the pump alone at each corner, en low, `alter rhold = 1e12` then force asserted and
`op` (not kept), and the first version of `benches/blocks/cp_enable.sp`.

**Cause.** The kit's xhigh_po model scales its body resistance by a voltage coefficient that shrinks far
outside the rails, so the switched force ladder with its header and footer admits solutions tens of volts out.
With out tied only through the 3 kOhm force switch, dynamic gmin stepping can end in one of them. With out held
by a source, or with every force low, no corner found one.

**Fix.** The block deck holds out through a kit transmission gate and 10 Ohm to a source during every DC
analysis and opens the gate with a real edge 40 ns into the settling run, so the run starts from a held
operating point. The levels are read with out held 10 mV apart near each level, as the point where no current
flows. The IP forces the filter only during calibration, which the transistor decks do not simulate; a deck that
does must start from a held or preset filter in the same way.
