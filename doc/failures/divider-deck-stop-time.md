# Counter block deck: the run ended before the last fb_raw fell

**Seen.** With the chain's phase timing in the deck, blk_pcount at slow
(`signoff sim signoff/echlo.toml blk_pcount --corner slow`) counted every period right
(ratio_errors = 0) but the run was void: `meas tran tfall when v(xcnt.fbr)=... fall=21` found
nothing, and the retiming figures rest on it.

**Cause.** The deck stopped 4 T after the model's last fb edge. fb_raw stays high 4 T and the
phases now reach the counter 10 to 20 ps later than in the old stimulus (ph0 72 ps after its D1
edge at slow), so the 21st fb_raw fell after the stop.

**Fix.** The generator stops the counter deck 8 T after the model's last fb edge.
