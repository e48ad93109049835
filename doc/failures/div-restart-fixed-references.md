# Restart deck: no fb edge at fast and 125 C

**Seen.** The relock bench at fast stopped with "no fb edge after the release at 2.556 ns". The deck wrote no
fb edge at all. D2 left reset on time and toggled, but with 0.28 V of differential swing (D1 0.38 V), and ph0
gave one pulse and then nothing from 5.2 to 9.0 ns. The first count of 25 failed the same way as the deck's 17.

**Run.** `signoff sim signoff/echlo.toml relock --corner fast --out build/h9/relock_fast`, then one-release
copies of the restart deck at fast with D1, D2 and the converters' nodes written (`build/h9/scratch`).

**Cause.** The deck fed the divider's references from fixed 20 uA sources. The CML swing is the tail current
times the poly load, and the fast corner's resistors are low, so the swing fell to about half. The bias block
sets its current through a poly resistor of its own, so in the circuit the current rises as the loads fall.

**Fix.** The deck places the bias block with its power-down low and sinks the outputs the divider does not
use. D2 now swings 0.56 V at fast and 0.53 V at tt (125 C both). The first release at tt moved from -3.3 to
+0.9 ps.

**Later.** The div bench feeds its divider from the bias block in the same way (div-bench-cpu.md). The block
gives 20.0 uA at tt, 20.9 uA at slow and 20.4 uA at the bench's fast corner (ff, -40 C), and 30.2 uA at ff and
125 C (operating point, `build/h10/scratch/op_C`). Every corner counts all eleven periods with no ratio errors.
At ff and 125 C, the case that failed here, the window slack is 0.552 T (`signoff sim signoff/echlo.toml div
--corner fast --at temp=125 --out build/h10/div_fast125`, schematic, 600 s of CPU).
