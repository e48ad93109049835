# Pump: unit current 1% under 3.55 uA

**Seen.** With the reference at 4/9 vdd over 45.1 kOhm (17.75 uA, five units of 3.55 uA), the pump gave
59.77 uA at code 0 and 63.29 uA at code 1 at tt, 0.96% under 3.55 uA × (17 + icode), and the same share at
every code.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/pump/blk_cp_tt2` (schematic, R_ref
drawn 14.3 um long).

**Cause.** The UP and DN mirrors deliver about 1% under their width ratios to the reference diode. The
range before this one showed the same, 79.29 uA at code 0 for 80 uA (`build/pump/base_blk_cp_tt`).

**Fix.** R_ref is drawn 14.16 um long, 44.7 kOhm, so the reference carries 17.9 uA and the unit lands on
3.55 uA. The logic's gain calibration takes the pump's current at its nominal unit, so the offset would have
gone straight into I_cp·K_vco. The UP current at vmid is now 60.36, 117.16 and 170.41 uA at codes 0, 16 and
31 at tt, against 60.35, 117.15 and 170.40 uA (`signoff sim signoff/echlo.toml blk_cp --corner tt --out
build/pump/blk3_cp_tt`, schematic).
