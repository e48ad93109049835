# Modulator co-simulation deck: a code bit that never toggles

**Seen.** The second `blk_mash` run at tt printed a peak-to-peak swing of 18 fV on p2 at the counter input,
against 1.92 V on the other four code bits, which looked like a dead driver.

**Cause.** p2 is the top bit of P - 1, which only takes the values 5, 6 and 7 (binary 101, 110, 111), so it
is high from reset onwards. The driver and its inverters were working; the figure measured the wrong thing.

**Fix.** The deck prints the mean level of p2 (`level_p2`, equal to vdd) and the swing of the four bits
that do toggle.
