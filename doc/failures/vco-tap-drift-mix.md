# vco: taps from the rising core alone left the oscillator low when hot

**Seen.** With tref taken from the beta multiplier alone (2000 ppm/K into the ladder), the upper taps stayed
flat over temperature (the top tap +0.1 mV/K) and each band's f(vmid) fell with temperature: 10.7, 9.7 and
7.6 MHz over -40 to 125 C on bands 0, 16 and 31 at tt. At the slow corner the same taps gave the best gain
at the top of the lock windows.

**Run.** `build/taps/s/dr_b_tt` and `dr_c_tt` (scratch decks from the vco bench's deck, bands 0, 16 and 31 at
vmid, three temperatures), tt, schematic.

**Cause.** Each segment's large-signal edge is about 0.5 V wide, so f(vmid) depends on every tap, and the
upper taps carry most of the weight. Flat upper taps do not move the edges, so the tank's own drift stays.

**Fix.** The falling core is mixed back in (137 um of the rising core and 42 um of the falling one at
L = 8): 1070 ppm/K, the top tap -0.7 mV/K and the middle one -1.0 mV/K. The same scratch run gave 3.1 / 1.8 /
1.6 MHz. Hot taps sit lower, so the slow corner (125 C) loses gain at the top of its lock windows
(vco-kvco-spread.md).
