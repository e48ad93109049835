# Prescaler layout: one row a block put ten times the estimated wire on the divider's nodes

**Seen.** The first drawing of `layout/prescaler.py` had every block as one row of devices over a channel with
one track a net, and the nine blocks side by side (1,416 by 31 um). It passed DRC and LVS, but its extraction
carried 120 fF on each phase, 137 fF on d1ip and 40 fF on the converters' xa and xb, against 5, 10 and 1.5 fF
of estimated wire load in the schematic. On that netlist at tt the retiming converter C4 never toggled: its
follower output sp swung 0.29 V where the schematic swings 0.55 V.

**Run.** `python3 layout/prescaler.py build/layout/prescaler.gds`, `signoff extract signoff/prescaler.toml
prescaler`, and a scratch copy of the prescaler bench's deck on that netlist at tt that also wrote C4's inner
nodes (scratch runs, not kept).

**Cause.** One row makes a block as long as all its devices side by side (137 um for a converter, 276 um for the
mux), and a net's track and stubs span every device it touches. The phases ran the whole 800 um from C0 to the
mux, since their tracks were made equal in length.

**Fix.** Each block now has two rows, nMOS under pMOS with the channel between them, and places the devices
of its signal path first, next to its pins. The blocks are stacked and share rails, with the pins on one met2
channel on the left. The extraction in `doc/layout.md` has 47 fF on each phase, 56 fF on d1ip and 9.7 fF on
sp. Those are still several times the estimates: `doc/failures/prescaler-extracted-converter.md`.
