# Phase mux: slow falling edge, a swallowed counter clock

**Seen.** In the chain at tt (LC oscillator, bias, D1, D2, the six converters, phase_mux and pcount
through `analog/top/divider.sp`, vctrl held at 0.95 V, about 2.63 GHz, codes held at P = 7, S = 2), the
counter loaded after 8, 8 and 7 mux cycles with mc high for 3, 3 and 2 of them, so the loads were
29, 29 and 26 VCO cycles apart, and the retimed fb periods came out 28, 30 and 26. At fast the same
run counted 32, and at slow the counter stopped after its first mc run. The block decks passed at
every corner.

**Cause.** The mux output was two AOI22s into a NAND2. When an even phase fell, its AOI22 had to
charge its own output and the inner node of its pMOS stack through 0.84 um devices, so the mux
output fell 330 ps after the phase at tt (420 ps at slow), against 135 ps for a rising edge and
215 ps for an odd phase's fall. In a 3T cycle the output is low only for the both-low window, which
the converters shorten to 0.97 T at tt and 0.77 T at fast, where the phases are high 2.03 T and
2.23 T. The window less the 195 ps of skew left a low pulse of 160 ps on clk, and the counter's clock
buffer, loaded by ten flip-flops, only got down to 0.65 V. The count and parity flip-flops kept
their state for that edge: the count held at 1, giving a fourth switch, and the parity tracker missed
a toggle, so fb was retimed on the wrong D1 edge.

**Fix.** Each phase has its own NAND2, into one NAND4 sized so that rise and fall come within 20 ps
of each other (132 to 169 ps rising and 146 to 166 ps falling at tt in a scratch deck of the chain's
phase timing), so the low pulse of a 3T cycle is the whole window. The block decks now drive the
phases with the chain's delays and high times (divider-block-deck-timing.md).
