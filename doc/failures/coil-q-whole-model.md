# coil: Q of 10 held by the series branch alone

**Seen.** The pi model's series resistance (2 x 0.98 Ohm) gave Q = 10 at 2.6 GHz for the inductance alone,
but the whole model between p and n, with the 80 fF and 600 Ohm shunt branch at each end, came to 9.3.

**Run.** `signoff sim signoff/echlo.toml blk_coil --corner tt --out build/vco/blk_coil_tt` (the AC deck
benches/blocks/coil.sp prints Q = Im(Z)/Re(Z) of the differential impedance).

**Cause.** Seen differentially, the two shunt branches are a 40 fF and 1.2 kOhm series network across
the coil, which adds loss that the series resistance had not been sized for.

**Fix.** The series resistance is 2 x 0.911 Ohm, found from the whole network. The deck now prints
q_2g6 = 9.998 and 1.208 nH (schematic, tt). The tail went from 240 to 212 fingers with the swing this
gives back.
