# Loss-of-reference ring: frequency followed the bias over temperature

**Seen.** The first cut of the ring, five stages starved to 10 uA each with 0.5/1 um inverters at 0.3 um, ran
from 171 MHz (ss, 1.71 V, −40 C) to 404 MHz (ff, 1.71 V, 125 C) over the fifteen crossings of process, supply
and temperature, against 150 to 450 MHz. At the three signoff corners alone it stayed within 257 to 299 MHz,
which hid the spread.

**Run.** Scratch decks of the ring on the bias block, built from the headers that
`signoff sim signoff/echlo.toml blk_pfd --corner tt|slow|fast` writes, with the process, supply and temperature
lines changed for each crossing (not kept). The same ring on an ideal 20 uA source gave 354 to 360 MHz at the
three corners.

**Cause.** The bias block's output moves from 14.1 uA (ss, −40 C) to 30.4 uA (ff, 125 C). A deeply starved
ring runs at a frequency proportional to its starving current, so it took the whole 2.2 times.

**Fix.** The ring is starved lightly: 40 uA sources in series with 0.6 um long inverters that carry 44 uA
(PMOS) and 100 uA (NMOS) on their own. The inverters slow down when hot while the bias current rises, so the
temperature terms nearly cancel. `signoff sim signoff/echlo.toml blk_lor_osc --corner tt,slow,fast
--at temp=-40,125 --at vdd=1.71,1.89 --out build/pump/lor_cross` (schematic) now gives 214.7 to 333.5 MHz over
all twelve crossings; supply is now the main term (about 20% from 1.71 to 1.89 V).
