# cml2cmos: output stuck with regular-Vt followers

**Seen.** The output of the first follower-and-latch converter never moved; xa sat at 0.07 to 0.33 V and xb near
vdd. Run: scratch deck, one converter from a 1.3 GHz CML-level pulse source at tt.

**Cause.** Regular-Vt followers at 20 uA/um put sp and sn at 0.42 to 0.85 V. At 0.85 V the input inverters'
NMOS is barely above threshold and lost to the cross-coupled pair, which then held its state.

**Fix.** Low-Vt followers at 7 uA/um (sp and sn now about 0.55 to 1.0 V), low-Vt NMOS in the input inverters,
and the cross-coupled pair lengthened to 0.3 um so it only aligns the two sides.
