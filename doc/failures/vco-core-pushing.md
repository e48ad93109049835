# vco: the tank pushed -51 MHz/V with the references held

**Seen.** Band 16 at vmid, tt: -51 MHz/V from 1.71 to 1.89 V with the bias block held at 1.8 V and D1 and
the band drivers moving with the core. Holding the band bank's bias inverters at 1.8 V changed nothing;
an ideal 20 uA tail reference left -37 MHz/V. The tank's common mode followed vdd 0.98 V/V and the core
current rose 6%.

**Run.** `build/vco2/s/pa/`, `pb/`, `pc/` (scratch decks from the bench's deck), then the bench:
`signoff sim signoff/echlo.toml vco --corner tt --out build/vco2/vco_tt`.

**Cause.** With the tail under the pair, the tank's common mode is vdd less the PMOS pair's VSG, so every
junction and gate capacitance on the tank moves with the supply. A regulator for the core would need
0.1 V of dropout at 1.71 V, a pass gate held through park, and the core ran short of headroom below 1.6 V.

**Fix.** The tail moved on top: a PMOS tail (2 x 960/0.5 um) from vdd through the park switch to the
PMOS pair's sources, the NMOS pair's sources on vss, so the common mode is the NMOS pair's VGS (0.53 V).
The PMOS pair's wells sit on their own source. D1 takes the tank through coupling capacitors, so the lower
common mode costs it nothing. Held pushing is now 0.5 MHz/V at tt, and no regulator is needed (figures in
vco-drift-and-pushing.md).
