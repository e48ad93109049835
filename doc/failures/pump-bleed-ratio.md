# Pump: bleed 5% under 0.12 of the pump current

**Seen.** bleed_ratio printed 0.113 to 0.114 at every code and voltage, against 0.12.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/signoff/cp_tt`

**Cause.** Each bleed device had exactly 0.12 of its DN segment's width, 0.96 um for one unit against 8 um
fingers in the DN mains. At this width the narrow-channel effect lowers the current density by about 5%.

**Fix.** Bleed widths of 1.01 um a unit. The ratio is now 0.119 to 0.120 over code and voltage at tt.
