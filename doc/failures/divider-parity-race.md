# Program counter: wrong retiming parity at slow

**Seen.** At slow, 11 of 20 feedback periods were one VCO period long or short, in pairs such
as 21.964 T and 30.036 T for 23 and 29 (`signoff sim signoff/echlo.toml blk_pcount --corner slow`).
tt was clean.

**Cause.** The counter latched the mux's par output at the load edge. When the load edge came
3T after a phase switch, par had only T plus four gate delays (mux and clock buffer) to settle. Its
path from the phase's fall runs through the select clock, the flip-flop, two gates in the mux
and three in the counter, nine stages before the flip-flop's own setup. At slow that did not
fit, so the counter took the wrong retiming flip-flop, whose output is one VCO period early or
late.

**Fix.** The counter tracks the parity itself: a flip-flop toggles on every cycle with mc high,
since each such cycle steps the mux to a phase of the other parity. Its next value is ready a few
gates after the previous edge, so the load edge latches it with more than 2T to spare. The mux
still drives par, and the counter no longer reads it.
