# Loop bring-up: count updated 2 ns late

**Seen.** In the first test of the count bookkeeping, the target count changed 2.2 ns after the edge that fired
it, against the intended 1.2 ns, and an edge crossing 0.9 V at 1.010 ns reached the logic at 2.015 ns.

**Run.** Scratch deck of an adc_bridge, a d_cosim model and a dac_bridge driven by a 5 ns pulse, at tt.

**Cause.** adc_bridge and d_cosim each default to 1 ns of delay (`rise_delay`, `fall_delay` and `delay`). The
adc_bridge also rejects delays under 1 ps.

**Fix.** Every bridge, gate and flip-flop in the bench models sets its delays: 1 ps where the delay should not
count, and a named parameter (the 1.2 ns fb pulse, the 200 ps detector reset) where it should.
