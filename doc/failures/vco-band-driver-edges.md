# vco bench: band steps landed late

**Seen.** In the first stepped run (tt, vctrl 0.3 V, codes 0, 1, 3, 7, 15, 31 at 3.5 ns each) the
frequency moved 0.5 ns after the code changed for bit 0, 1.2 ns for bit 1 and 2.5 ns for bit 2, so the
windows of the larger bits held the previous band.

**Run.** `signoff sim signoff/echlo.toml vco --corner tt --out build/vco/vco_tt`, first version, waveform
`ends_0.300_0.txt` timed cycle by cycle.

**Cause.** Each bit was driven by one kit inv_1, and the bank switches' gates grow with the bit: about
0.9 pF on b4. A single inv_1 ramps that in nanoseconds.

**Fix.** The bench drives b2, b3 and b4 through 2, 4 and 8 inv_1 in parallel. Note that the logic's band
outputs see the same gates: b4 needs a driver of that strength or the search must wait for it.
