# cml_div2: tail in triode after reset release

**Seen.** In the first cut (clock pair 2 x 2 um, gate bias 1.06 V, hold pair 2 x 2.5 um) D1 and D2 held their
reset state, but after rst fell both outputs of every latch sat at 0 V differential and never divided. The I
latch tail node sat at 0.10 to 0.15 V. Run: scratch deck of D1 and D2 with 10 fF loads at tt, 2.6 GHz, 0.6 V
amplitude.

**Cause.** At 0.9 mA a 4 um clock device needs about 1.0 V of Vgs, so with the gates biased at 1.06 V the tail
mirror was left with 0.1 V and fell into triode. The 5 um hold pair at 90 uA/um also had gm R of only 1.1,
too little to regenerate.

**Fix.** Clock pair 2 x 6 um (about 40 uA/um at the crossing), gate bias raised to 1.15 V by the level-shift
divider, hold pair 2 x 6 um (gm/ID near 7, gm R near 2). The tail node now swings 0.25 to 0.45 V and D1
divides from 0.5 to 9.5 GHz at tt with 0.35 V of clock.
