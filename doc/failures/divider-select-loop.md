# Phase mux: select loop too slow for the both-low window

**Seen.** The first phase mux gave a window slack of 0.046 T and 8 wrong mux cycles at tt
(`signoff sim signoff/echlo.toml blk_phase_mux --corner tt`). The new select reached the mux
280 ps after the current phase fell, so the leading phase had already started to rise.

**Cause.** All four select flip-flops were clocked by the fall of the mux output, so the loop ran
through five stages: the per-phase NAND2, a NAND4 with a four-high nMOS stack, a NOR2 loading
four flip-flop clocks, the flip-flop and its output inverter. The NAND4's rising edge alone took
90 to 110 ps depending on the input's place in the stack.

**Fix.** Each select flip-flop is clocked straight from the phase whose fall it follows: sel(k−1)
by the fall of ph(k), through one NOR2 that also holds the clock low in reset. A set flip-flop
now reaches the mux in three stages. The old selection clears T later, at the fall of ph(k+1),
while mc still holds because the counter's next edge comes no earlier. The output is an AOI22
pair into a NAND2. Window slack is now 0.53 T at tt and 0.42 T at slow (blk_pcount).
