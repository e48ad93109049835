# Logic bench: the −40 °C write checked before its retune ended

**Seen.** `signoff sim signoff/echlo.toml logic --out build/me/logic` gave failures = 1 on the tuning tables of the
new taps: in the case "−40 C search at 26.00, write 26.16" the logic's icode was 7 where `rules.gain_code` on the
same counts (6611, 6668, 6731) gives 6, checked after the write of 26.16.

**Cause.** The case checked the code 200 ns after the write, as long as it waits to see whether a search starts.
A write inside W retunes: the band search's secants, three multiplies and its code steps take about 80 reference
periods, so the check read the code of 26.00. With the earlier tables both targets gave the same code, so the
early check passed.

**Fix.** When no search starts, the case waits the same 20 µs hold as the other in-lock writes before it checks
the code (`benches/logic/bench.py`, `cold_write_u3`). Rerun: failures = 0, cal_fail 1, lor 3.181, reset_unknowns 0
(`build/me/logic`).
