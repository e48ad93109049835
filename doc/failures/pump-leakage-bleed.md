# Pump: 1 nA leakage at 125 C through the bleed

**Seen.** With en low the pump drew 0.97 to 1.00 nA from out at the slow corner, at the 1 nA target, almost
independent of the out voltage.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner slow --out build/signoff/cp_slow` (leak_na_*), then a
scratch operating point at the same corner printing each device's drain current.

**Cause.** en low turned off the bleed mains by their gates, but the bleed cascode kept its bias, so the
61 um of off bleed mains leaked through it (0.98 nA of the 1.05 nA).

**Fix.** The bleed cascode's gate is switched with en like the segment gates. The bench now gives 0.36 to
0.41 nA over out = 0.3 to 1.4 V at the slow corner, most of it junction leakage of the devices on out.

Since the wake fix of pump-regulator-wake.md the bleed runs through standby and is steered to rep by its own
switch pair, so its cascode keeps its bias. The open switch to out sits a few millivolts from its far side with
its gate at vss, and the pump's leakage is now 0.14 to 0.15 nA at the slow corner (`signoff sim
signoff/echlo.toml blk_cp --corner slow --out build/cp2/cpf_slow`, schematic).
