# Logic bench: fb edges lost to a negative delay

**Seen.** In a whole run of the logic bench the loop lost lock 210 µs into the 1 ms case, and the S1 case's fb
log showed one modulator edge every 40 ns where the loop ran at 10 ns.

**Run.** `signoff sim signoff/echlo.toml logic --out build/logic/logic`

**Cause.** Each of the harness's four fb slots waited `#(fb_at - $realtime)` on its trigger. When the trigger
landed before the new edge time (the bench writes both in one step), the slot read its old time, the delay came
out negative, and Verilog reads a negative delay as an enormous one: the slot stalled for good and three in four
fb edges were lost from then on.

**Fix.** Every process of the harness that waits for a time the bench gives now waits 1 ps first, so all the
step's writes have landed, and waits through a function that never returns a negative delay. The 1 ms case then
held lock for the whole millisecond.
