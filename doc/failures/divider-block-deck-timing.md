# Divider block decks: stimulus unlike the chain

**Seen.** The pcount and phase_mux decks passed at tt, slow and fast while the chain miscounted at
all three (divider-mux-fall-delay.md).

**Cause.** The decks drove the phases 170 ps (even) and 240 ps (odd) after their D1 edges, high
exactly 2 T, from kit inv_2 cells, and left out the wire loads of the prescaler and divider levels
(10 fF on clk, d1 and d1b, 5 fF on each phase). In the chain the phases rise 36 to 44 ps after their
D1 edges at tt, 41 to 51 ps at slow and 25 to 33 ps at fast, and are high 2.03 T, 1.85 T and 2.23 T.
The duty cycle sets the both-low window and the time the mux leaves for mc, which were the two
failing paths.

**Fix.** `benches/blocks/divider_decks.py` takes each phase's delay and the high time of each corner
from the chain and writes them as parameters chosen by the corner's supply, drives the phases and
D1 clocks from kit inv_1 cells (close to the converters' output stage), adds the levels' wire loads,
and prints the stimulus it produced (phase_delay0_ps to phase_delay3_ps, phase_high0_t to
phase_high3_t) to be held against the div bench's phase_delay and phase_high figures. The mux deck's mc
now changes half a period after the fall that ends the cycle before, as the counter's does.

**Later.** Even spacing of the phases and an even D1 duty were still unlike the chain, where ph0 comes
late (rising edges 355, 378, 379 and 408 ps apart at slow) and d1 is high 0.82 T at slow and 1.21 T
at fast. The decks now take those from the div bench tables too (divider-select-clear-slow.md).
