# Pump: UP current slow to return after en with the regulated cascode

**Seen.** With the UP cascode regulated, the UP current into out held at 0.85 V (code 31, tt) was still 14%
short 200 ns after en rose; the first pump cut was 2.7% short at the same time. Both were about 90% short at
50 ns, while the segment gates charge.

**Run.** A scratch deck of the pump alone at tt, en rising at 20 ns with UP held on, printing the output current
against its value at 2.5 us (not kept).

**Cause.** With en low every UP main is off and npu floats, so the regulator drove the cascode's gate to its
floor near 0.15 V. After en it had to slew that gate and the 1 pF back to about 1.08 V with a few microamperes.

**Fix.** The regulator's tail is cut with en, so vgc holds its working value on the 1 pF through standby. The
same deck gives 89.5% short at 50 ns, 5.7% at 200 ns and 0.02% at 500 ns; it starts in standby from an
operating point, where vgc sits 70 mV off its working value, so a wake after running starts closer. A first
attempt also tied vgc to vbcp through a transmission gate during standby; the operating point of that deck then
settled with 14 kV across the reference resistor (the kit's xhigh_po expression turns negative far outside
the rails), so the gate was left out.
