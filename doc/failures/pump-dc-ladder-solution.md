# Pump: a DC point with the idle force ladder volts outside the rails

**Seen.** At fast the block deck printed 5789.73 uA for code 27's UP current at vmid, a step of 2965% from
code 26 and a mismatch of 189%; every other code and point of the run was in order. With out held at 0.85 V
through 100 Ohm, that operating point had out at 1.53 V, 6.8 mA into the hold, and the idle ladder's nodes
between −7.2 and 9.3 V (vmid 6.02 V), with every force low.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner fast --out build/pump/blk_cp_fast` (schematic), then
the deck cut to that code in `build/pump/c27/`.

**Cause.** The case of pump-force-operating-point.md, now with out held by a source and no force asserted. The
idle ladder's header and footer are off, so its nodes hang on leakage and on the kit xhigh_po's
voltage-dependent body, and every DC point of this pump restarts with gmin stepping
(pump-block-deck-every-code.md), which ended in that solution. The same point found it from either sweep
direction, from a lone operating point, with nodesets on the ladder's nodes and with source stepping.

**Fix.** The block deck adds 10 GOhm to ground on each node of the idle ladder (vmid, and vlow, vhigh, ltop and
lbot by their flattened names). The point then gives 193.30 uA, as its neighbours do, and the currents and
the leakage figures are those of the deck without the shunts. `.option rshunt=1e10` (10 GOhm on every node)
cured it too, but moved the currents by about 0.01% and put about 1 nA a volt of shunt current into the
leakage figures (0.32 to 1.55 nA at fast against under 0.01 nA, `build/pump/blk2_cp_fast`). The deck prints
the largest distance of the ladder's output from 0.472 vdd over all its DC points (`ladder_error_max_v`):
5.13 V without the shunts, 0.7 mV with them (`build/pump/c27/`).

The pump bench's force and pump decks take `.option rshunt=1e10`, since they measure no leakage, and the
bench refuses DC currents that no working pump gives (up and down outside a factor of 2 of each other, or any
of up, down and bleed not positive). The oscillator decks keep no shunts, since they reach the kit varactor's
internal nodes (loop-short-start-step.md).
