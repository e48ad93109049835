# cml2cmos: duty cycle of 39% with a self-loaded pair

**Seen.** The first converter (NMOS pair, PMOS diode and cross-coupled loads, then inverters) gave 39% duty cycle
and 340 ps of delay at 1.3 GHz; the pair outputs rose in a slow ramp over about 300 ps. Run: scratch deck at tt.

**Cause.** The CML input sits at 1.3 to 1.8 V, so the pair's sources sit near 0.95 V and its drains can't fall
below about 1.0 V; the PMOS loads have to carry the whole swing on a current that dies as the node rises. A
pair's output at these levels can't be centred on an inverter threshold either.

**Fix.** The pair was replaced by low-Vt source followers that move the CML levels down to the inverter
threshold, with the two sides joined by a weak cross-coupled pair.
