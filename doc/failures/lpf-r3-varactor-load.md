# Loop filter: phase margin 49.8° at slow from the varactor load on R3

**Seen.** The model bench at slow gave pm_min_deg = 49.80 against the 50° row, at the bottom of every band's
lock window (40 MHz under f(vmid), vctrl near 0.42 V), where the varactors load vctrl most.

**Run.** `signoff sim signoff/echlo.toml model --corner slow --out build/me/model_slow` (model, schematic blocks).

**Cause.** The varactor load on vctrl is 1.7 to 2.7 pF over the lock points (the model bench's AC run of the
oscillator), against the 0.6 pF that the filter was drawn for. With R3 at 15 kOhm (17.2 kOhm at slow's high
resistors) and C3 plus the varactors near 4.4 pF, the third pole sat near 2.1 MHz, only about twice the
crossover, and took some 16° at it.

**Fix.** R3 is 8 kOhm, which puts that pole near 4 MHz. The same bench then gave 55.4° at slow
(`build/me/model_slow2`), 56.6° at tt and 54.9° at fast, with the bandwidths almost unchanged. The reference
spur rises by about 6 dB and keeps over 20 dB of margin (pump bench).
