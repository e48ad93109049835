# Pump: UP source compressed near the top of the control range

**Seen.** The first cut had up/down mismatch of −8% at code 0 and −13% at code 31 with out held at 1.4 V, and
−2.5% to −4.7% in the middle of the range.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/signoff/cp_tt` (mismatch_pct_*), and a
scratch operating-point deck built from that run's header.

**Cause.** At 1.8 V and out = 1.4 V the UP path has 0.4 V for main device, cascode and switch. The UP mains
(`pfet_01v8_lvt`, 0.5 um, 0.8 uA/um) and their 0.5 um cascodes were not saturated at about 0.15 V and 0.2 V, and
the 6 um switch dropped 40 mV at 200 uA. The copy of the reference that feeds the DN diode sat 0.7 V lower than
the reference itself, and the short cascode let that move its current by about 3%. Lowering the main's
drain voltage to 0.12 V made it worse (−4.2% worst), because the main then left saturation.

**Fix.** UP mains at 1 um and 0.17 uA/um, UP cascodes at 1 um and 0.2 uA/um, switches of 16 um. The worst
mismatch at tt is now −1.7% (code 31, out 1.4 V).
