# cml2cmos: duty cycle at slow and fast

**Seen.** With follower sinks of a fixed 20 uA and regular-Vt input inverters, duty cycle at 1.3 GHz was 50% at tt
but 30% at slow and 56% at fast. Run: scratch decks of one converter at tt, slow and fast.

**Cause.** Each follower output rose through the follower's own gm but fell on the sink current alone, so one
edge scaled with the devices and the other with a fixed current. At slow the input inverters' NMOS, driven from
about 0.85 V, was slower still.

**Fix.** Low-Vt NMOS in the input inverters (its threshold tracks the followers), and each sink's gate is kicked
by the opposite input through 20 fF so the falling edge is driven too. Duty cycle at 1.3 GHz is now 51% at tt,
44% at slow and 56% at fast from the block bench's pulse source, and 52%, 41% and 63% for d1 behind D1 in the
divider bench. The slow and fast figures are still outside 50 +- 5%.
