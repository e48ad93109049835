# Model: highest bandwidth over 1.4 MHz with the measured tuning

**Seen.** With the oscillator's tuning measured at 0.05 V steps and the code the logic takes at every lock point,
the model bench gave bw_max_mhz = 1.574 at tt, 1.467 at slow and 1.642 at fast against the 1.4 MHz row, and
pm_min_deg = 49.88 at slow against 50. The lowest bandwidth is met at every corner (0.987 / 0.996 / 1.005 MHz).

**Run.** `signoff sim signoff/echlo.toml model --corner C --out build/model/RUN`, RUN `tt4`, `slow2`, `fast4`
(model, schematic blocks).

**Cause.** Every highest bandwidth lies at a lock point 9 to 12 MHz under its band's f(vmid), 15 MHz of drift up:
band 17 code 7 at tt, band 10 code 7 at slow, band 24 code 9 at fast, each at vctrl 0.84 to 0.92 V with K_vco 148,
148 and 134 MHz/V. The code is taken at the lock point, where the three counts give K_vco of about 100 to
125 MHz/V, and the drift allowance then moves the loop onto the peak of the varactors' gain with the code
fixed. The measured gain runs 64 to 161 MHz/V over a band at tt, so ±D about a lock point spans up to 1.4 to 1 of
loop gain, where the plan allows ±15%. At tt and fast the transistor pump still has the earlier unit,
4 µA × (20 + icode), against the 3.55 µA × (17 + icode) that the logic's rule now assumes: at code 7 it gives
107 µA for the rule's 85 µA at tt.

**Fix.** None in the model bench, which reports the tuning as measured. With the pump's new circuit (3.55 µA unit) in a
scratch copy the same bench gives 1.295 MHz and 54.25° at tt, so tt waits for that circuit; slow and fast wait for it
and for the oscillator's gain spread over ±D (the open item vco-gain-spread, architecture section 3, vco row).
