# vco: no restart within 70 ns of en

**Seen.** In the first block deck (tt, band 16, en high at 10 ns after a parked start), the supply
current was 0.38 mA and the tank swing 60 mV across 50 to 78 ns: the oscillator had not restarted. A second
cut, with the park switch in the tail's source, drew no current for 70 ns either.

**Cause.** The first cut parked by pulling the tail gate to vss through a pass switch. Waking then meant
charging 4.7 pF of tail gate to 0.75 V from the 20 uA reference, about 140 ns. In the second cut the tail
gate stayed biased, but the floating source rose 0.65 V while parked. At wake the source fell back and
pulled the gate 0.26 V down through Cgs, and the gate then recovered through the 20 kOhm filter.

**Fix.** The park switch now sits between the pair and the tail's drain. The tail keeps its gate bias and
its source at vss, so only its channel charge changes at wake. The tail went to L = 0.3 um (a fifth of
the gate area), and the gate carries 20 pF of MIM behind 5 kOhm. The gate now moves 4 mV at wake and the
tank reaches 0.5 V differential 6 ns after en. The varactor ladder opens at both ends while parked, so its
taps float with the tank's common mode and return with it at wake.
