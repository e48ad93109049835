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

**Later.** The output is no longer taken from one side. Each half's input inverter falls as its follower pulls
up (xa as sp rises, xb as sn rises), and only those two falling edges act: xa's opens an nMOS stack that pulls
the latch node low (output high) and xb's a pMOS stack that pulls it high, each for three stages. The two
edges are driven alike, so the high time is the input's half period wherever the inverters' threshold sits
against the follower levels. In the chain of D1, D2 and the six converters from a tank-like sine (a scratch
deck of `benches/blocks/cml_div2.sp`'s first part, 2.63 GHz), d1 is high 49.5%, 47.9% and 50.6% of its period
at tt, slow and fast and the phases 49.8 to 50.2%, 48.5 to 48.9% and 49.9 to 50.1% (schematic). In the div bench
(`signoff sim signoff/echlo.toml div --corner C`), the phases are high 1.98 to 2.01 T at tt and 1.92 to 1.94 T
at slow. The delay from the clock edge to d1 is 311, 456 and 195 ps at tt, slow and fast.
