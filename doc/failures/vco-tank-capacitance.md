# vco: first cut oscillated at 4.1 GHz

**Seen.** The first netlist, with the band bank and four varactor segments but no fixed capacitance, ran at
4.11 GHz at band 16 and vctrl 0.85 V (tt, a 30 ns transient from a differential start, D1 stand-in load).

**Cause.** 1.2 nH resonates at 2.6 GHz with 3.12 pF across the tank. The bank, varactors, pairs, coil oxide
and divider load together gave only about 1.25 pF, so the sizing had covered the tuning range but not the
tank itself.

**Fix.** A fixed differential MIM (two 0.78 pF plates in opposite orientation, so both sides see the same
bottom-plate parasitic) sets band 0 at 1.4 V near 2.9 GHz. The bank and varactors were then rescaled against
the full 3.1 pF.
