# vco decks: transients aborted just after the differential start

**Seen.** Three tuning runs stopped with "Timestep too small" after the varactor model's log-cosh charge
expression overflowed: band 0 at 1.4 V (tt, 7 ps in, "trouble with node ib", with the tail gates tied
straight to the reference diode), band 16 at 0.4375 V (tt, in the first picoseconds, one point of 114), and
band 2 at 1.4 V (slow, 198 ps in, "trouble with node pref"). The slow case ran to the end when the
kit's HSPICE compatibility mode, which the signoff runner sets, was left off.

**Cause.** Each deck starts the tank from a differential step. With a 0.3 V step, Newton overshot on the
varactors' charge expression within the first cycle, and once it had overflowed no smaller step
recovered. The node that ngspice names is only the least anchored one: the bare reference diode, then the
bench's mirror.

**Fix.** A 5 kOhm poly resistor and the 20 pF MIM now sit between the diode and the tail gates, which
also filters the reference. The benches take the 20 uA from a PMOS mirror, as the bias block gives it, so
the node cannot run away. Transients use a 0.1 ps print step, which only sets the first steps (7 ps stays
the largest), and the start is a 0.1 V step around the running common mode.
