# Program counter and phase mux: mc late at slow, two phases selected

**Seen.** With the new mux output stage, a scratch deck of the mux and counter with the chain's slow
timing (phases high 1.85 T, T = 375 ps) switched once more than mc asked for at the end of the first
mc run. The extra switch left sel1 and sel2 both set, the mux output stayed high for 3 T of every
4 T, and the counter's clock never went low again. The chain at slow showed the same stop.

**Cause.** The mux samples mc at the fall of the selected phase. The phases are high less than half
the time at slow, so that fall comes 1.85 T (690 ps) after the phase rises. mc came from a flip-flop on
the counter's rising edge: mux delay, clock buffer and clock to Q put it 320 ps after the edge, and the
mux's own inverter and AOI22 another 170 ps, so the select flip-flop's input fell 60 ps before its
clock, inside its 125 ps setup time. The clear of the old select also sampled mc, T after the set, so mc
could not simply be made to change earlier.

**Fix.** The old select now clears when the leading select is set, without looking at mc, so mc need
only be steady around the selected phase's fall. The counter decodes mc two cycles ahead from the count
and S, holds it one cycle in a rising-edge flip-flop and hands it to the mux from a flip-flop on the
falling edge of clk, half a cycle before the mux samples it. A rising-edge copy one cycle later keeps
the parity tracker as it was. A first try sampled the one-cycle-ahead mc at the falling edge and
missed it at slow, because the comparison settles 700 ps after the edge.
