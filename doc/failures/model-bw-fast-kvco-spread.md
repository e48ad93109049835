# Model: bandwidth under 0.7 MHz at fast, from the oscillator's gain spread

**Seen.** The model bench at fast gave bw_min_mhz = 0.682 against the 0.7 MHz row, with bw_max_mhz = 1.373
against 1.4 MHz. The lowest bandwidth is at the bottom of the high bands' lock windows (band 26, 40 MHz under
f(vmid)), where K_vco is 68 MHz/V, and the highest at the top of the window, where it is 160 MHz/V.

**Run.** `signoff sim signoff/echlo.toml model --corner fast --out build/me/model_fast` (model, schematic
blocks); then the linear loop of `model/loop.py` over the same lock points with the filter scaled by hand
(C1 ×0.6 to ×1, R1 ×0.8 to ×1.2, C2 ×1 and ×2, R3 8 to 12 kOhm), in a scratch script.

**Cause.** The gain calibration sets I_cp·K_vco at vmid, so the bandwidth follows K_vco over the lock window.
K_vco spreads 2.4 to 1 over ±40 MHz at fast (vco-kvco-spread.md), and the bandwidth row allows 2 to 1. No
filter in the scan brought the highest-to-lowest ratio under 1.86, and every one that came under 2.0 lost
the phase margin (38° to 49° at fast). R3 moves the lowest bandwidth by under 2%.

The gain calibration also sits at its floor. K_vco at vmid is 113 to 129 MHz/V at fast and about 133 MHz/V at
tt, against the 75 MHz/V of the plan, so the code that meets the calibration's target I_cp·K_vco (133 µA times
75 MHz/V) lies under the pump's lowest current (code 0: 80 µA at tt, 98 µA at fast). The loop runs at code 0 to
2 at fast with I_cp·K_vco about 22% over the target, and at code 0 at tt about 7% over. A lower pump range would
let the calibration reach its target, but that lowers every bandwidth at fast with it (to about 0.56 to
1.13 MHz), so it cannot lift bw_min; a target high enough to centre fast would take tt over 1.4 MHz.

**Attempts.** Three, each recorded above:
1. The filter scaled over C1, R1, C2 and R3 in the linear loop at fast's lock points: the best
   highest-to-lowest bandwidth ratio was 1.86, and every filter under 2.0 lost the phase margin (38° to 49°).
2. A lower pump range, so that the calibration reaches its target at fast: every bandwidth at fast falls with
   it (about 0.56 to 1.13 MHz).
3. A higher calibration target, to centre fast's spread in the row: tt's highest bandwidth goes over 1.4 MHz.

**Fix.** Not found. The bandwidth at fast needs the oscillator's gain held within about ±30% over the window,
which is the open gain-spread work of the oscillator (vco-kvco-spread.md, three attempts). bw_min stays on the
open list at fast with its best figure, 0.682 MHz.
