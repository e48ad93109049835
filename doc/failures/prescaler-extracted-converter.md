# Prescaler: the extracted converters lose pulses at D1's rate

**Seen.** On the extracted prescaler (`signoff run signoff/prescaler.toml`, the `prescaler` bench at tt, slow
and fast) the retiming converters C4 and C5 stopped after their first few pulses at every corner and input
frequency, so the program counter never released the prescaler and the bench judged no period. Only at tt and
2.20 GHz did they keep running, with pulses missing; there the counter released and the output counted mostly
4 cycles but sometimes 3.3. In C4 at tt and 2.70 GHz, sp swung 0.66 to 1.10 V (0.60 to 1.15 V on the
schematic), the input inverter's output xa reached only 1.3 V, the set chain's last stage a4 never moved and the
set and reset node z stuck.

**Run.** A copy of the bench's deck on the extracted netlist that also wrote C4's inner nodes for 5 ns at tt
and 2.70 GHz (scratch, not kept). The same deck with C4's devices edited in the extracted netlist: kick MIMs
of 4.5 um in place of 3 um, sinks of 3 um in place of 1.5 um, and both.

**Cause.** The converter was sized for 1 to 1.5 fF of wire on its inner nodes. The extracted layout has 9.7 fF
on sp, 8.7 fF on the kick node gsp, 13.6 to 15 fF on xa and xb and 15.8 fF on z (`doc/layout.md`). The
follower's falling edge is a kick through 18 fF into gsp, and with 9 fF more on gsp and sp it cannot pull sp
down to its low level in a D1 half period; the input inverter then sees a swing mostly above its threshold.
The three-stage set and reset pulses, on minimum inverters with 4 to 8 times their design load, are too weak
to move z.

**Trials.** Larger kick MIMs alone changed nothing. Twice the sink width brought sp down to 0.59 V, xa up to
1.64 V and the set chain into motion, but z still reached only 0.96 V. Neither is a fix.

**Fix.** Not yet. The converter needs resizing against its extracted loads (the follower's sink and kick, and
the set and reset stacks against z), and a tighter layout of its own. `prescaler_count` stays on the open
list with these attempts: the single-row layout, the stacked two-row layout with the signal paths placed
first, and the sizing trials above.

**Later.** C4 and C5 became AC-coupled converters (`cml2cmos_ac`, `doc/failures/divider-cold-retiming-converter.md`),
and on the extracted layout they run at tt and fast at every frequency and at slow up to 2.65 GHz
(`signoff run signoff/prescaler.toml --out build/cold/prescaler`), with 20 fF on the coupled node and 18 fF on
z, and the counter releases the prescaler there. At slow and 3.03 GHz d1 falls only to 0.38 V.
The count still gives no figure: in the 2.65 GHz run the mux output turns back inside its middle band at tt
and slow, and at fast the DC-coupled phase converters stop after a few edges at 2.65 and 3.02 GHz.
