# Model bench: no fb edge in the counter's retiming run

**Seen.** The counter's block deck (`benches/blocks/pcount.sp`) cut to 14 ns took 46 CPU-s at tt and gave no
fb edge before the first count ended. A 2.5 ns run of the counter alone, with fb_raw, the load parity and the
retiming flip-flops started by `.ic`, gave none either: fb_raw fell to 0 V within 0.2 ns.

**Run.** Scratch scripts at tt, `build/model/scratch/cnt`, 2.2 to 14 ns.

**Cause.** The counter is held until a reference edge releases it, and while it is held holdb clears fb_raw's
flip-flop whenever its clock is low. An `.ic` sets the nodes only for the operating point, so the flip-flop's
own state took fb_raw back at once.

**Fix.** In the edge run only, the two output transistors of fb_raw's flip-flop are left out of the flattened
counter and fb_raw is driven high from a kit inverter (`decks.counter_body`, `edges.without_drivers`). The
first D1 edge then raises fb through cka, the retiming flip-flop and the output gates, 1.05 ns into a 2.2 ns
run at tt. The run took 8.5 CPU-s.
