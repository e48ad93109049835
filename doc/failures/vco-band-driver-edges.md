# vco bench: band steps landed late

**Seen.** In the first stepped run (tt, vctrl 0.3 V, codes 0, 1, 3, 7, 15, 31 at 3.5 ns each) the
frequency moved 0.5 ns after the code changed for bit 0, 1.2 ns for bit 1 and 2.5 ns for bit 2, so the
windows of the larger bits held the previous band.

**Run.** `signoff sim signoff/echlo.toml vco --corner tt --out build/vco/vco_tt`, first version, waveform
`ends_0.300_0.txt` timed cycle by cycle.

**Cause.** Each bit was driven by one kit inv_1, and the bank switches' gates grow with the bit: about
0.9 pF on b4. A single inv_1 ramps that in nanoseconds.

**Fix.** Each bit is now buffered inside the oscillator: an inv_1 for the logic's cell to drive, then a
driver sized to the bit's switch (inv_1, inv_1, inv_2, inv_4, inv_8 on bits 0 to 4). The logic's band
outputs see one inv_1 input each, and the bench drives every bit through one inv_1.
