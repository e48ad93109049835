# Phase mux: the old select not cleared at slow in the chain

**Seen.** The div bench at slow (`signoff sim signoff/echlo.toml div --corner slow`, T = 380 ps, band 7)
gave one fb edge after release and then stopped, while blk_phase_mux and blk_pcount passed at every
corner (deselect slack 0.24 T at slow). In the chain ph0 fell at 29.842 ns, sel3 (the leading select)
rose at 30.039 ns and ph1 fell at 30.197 ns, but sel0 stayed set until 31.975 ns. With two selects set
the mux output stayed high 3 T in every 4 T, the counter's clock stopped toggling and fb stopped.

**Run.** The chain's own deck, cut at 36 ns, with the select flip-flops' clocks, inputs and latch nodes
written out: selb3 fell 68 ps after ck3 rose, the AOI22 and inverter in front of sel0's flip-flop
brought its d down 184 ps later (30.160 ns), and the flip-flop's input latch, two pMOS in series, had
not raised its x node when ck0 rose 93 ps after that (30.253 ns). The flip-flop kept sel0.
The same mux in the phase_mux deck, once that deck drove the chain's phase timing (below), showed the
same path within 6 ps: x0 rose 8 ps after ck0's edge, and the flip-flop still cleared, so
cycle_errors was 0 and only the deselect slack (0.14 T) moved. The path had no margin at either place.

**Cause.** The clear of sel(k) at the fall of ph(k+1) waits for sel(k−1), which is set at the fall of
ph(k). That path ran through the clock NOR, the set flip-flop, an AOI22 with a two-high pMOS stack (one
pMOS on, as mc was high), an inverter and the latch's own two-high pMOS stack, before the clear
flip-flop's setup. In the chain the converters bring ph1's fall only 355 ps after ph0's at slow (the
rising edges are 355, 378, 379 and 408 ps apart, ph0 the late one, and d1 is high 0.82 T). The block
decks drove the four phases evenly spaced from a D1 clock of even duty, and measured no figure of
this path, so they passed.

**Fix.** The select logic d(k) = mc·sel(k+1) + sel(k)·selb(k−1) is now the select flip-flop's input
stage: a clocked AOI22 with selb(k−1) next to x in both networks and 2.5 um pMOS on the clear path,
so x rises one stage after selb(k−1) falls, two stages earlier than before. In the chain's deck at slow
to 60 ns, x0 rose 136 ps after selb3 fell and 135 ps before ck0 rose; sel0 cleared at 30.485 ns.
`benches/blocks/divider_decks.py` now drives each phase with its own delay after its D1 edge and its
own high time, d1 and d1b with the chain's high times and d1b 2 to 4 ps early, all measured from the div
bench tables at each corner, with the kit inverters' load and skew trimmed out; it prints the phases'
spacing (phase_step0_ps to phase_step3_ps), d1_high_t and d1b_high_t to hold against the chain, and
clear_setup_ps, the worst time from the clearing flip-flop's x node to its clock edge.
