# vco: low bands short of swing at the slow corner

**Seen.** Band 31 at 0.3 V gave 0.30 V single-ended at slow (ss, 1.71 V, 125 C) and 0.356 V at tt, against
the 0.35 V that the divider's clock input is designed for. The tail drew 3.7 mA, not the 4 mA of its
200:1 ratio.

**Cause.** The swing is current-limited, (2/pi) I Rp, and the lowest band has the lowest coil Q. At
125 C the bank switches, all on in band 31, add about 17% to the tank loss. The mirror's output sits 0.4 V
under its diode, which costs 8% of the ratio. Earlier scratch runs had used ngspice without the kit's
HSPICE compatibility mode, which the signoff runner sets, and read 4.3 mA for the same mirror.

**Fix.** The bank switches are three times wider (36 um per unit, bit Q near 70), and the tail has 240
fingers for 4.4 mA. Band 31 now gives 0.43 V at tt and 0.37 V at slow. Scratch runs now use the runner's
start-up file.
