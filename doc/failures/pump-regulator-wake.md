# Pump: UP current slow to return after en

**Seen.** With the UP cascode regulated, the UP current into out held at 0.85 V (code 31, tt) was still 14%
short 200 ns after en rose; the first pump cut was 2.7% short at the same time. Both were about 90% short at
50 ns, while the segment gates charge. The PFD and pump are enabled on the reference's falling edge, 5 ns
before the first compared edge, at wake and at cold start, so the first pulses pumped the wrong charge.

**Run.** A scratch deck of the pump alone at tt, en rising at 20 ns with UP held on, printing the output current
against its value at 2.5 us (not kept). The fix is measured by `signoff sim signoff/echlo.toml blk_cp_enable
--corner tt|slow|fast --out build/cp2/enf_CORNER` (figures i_up_error_pct_5ns, i_dn_error_pct_5ns, leak_na_*
and leak_held_na_*), run from a copy of the configuration with the `blk_cp_enable` entry added.

**Cause.** en low turned every segment's gate off, so a wake had to charge the mains' gates from vbp through
0.42 um pass devices and bring the regulator of the UP cascode back from its rail. Cutting the regulator's
tail with en kept vgc near its working value, but still left the current 89.5% short at 50 ns and 5.7% short at
200 ns.

**Fix.** The sources no longer stop. With en low, the UP and DN mains, the bleed and its replica all run into
rep, where they cancel as they do between pulses, and out is left open. The drives of the two out switches
pass transmission gates that en opens while small devices hold the switches off, whatever up and dn are (the
detector's own enable may stay high while a loss of reference holds the pump), and the bleed has its own pair
of steering switches. A wake then only moves the steering. With up or dn held on while en rises (code 31, out
held at 0.85 V), the schematic gives:

| corner | UP error 5 ns after en | DN error 5 ns after en | leakage with en low, 0.3 to 1.4 V |
|---|---|---|---|
| tt | +0.08% | −0.16% | 0.005 nA |
| slow | +0.01% | −0.11% | 0.14 to 0.15 nA |
| fast | +0.22% | −0.17% | 0.006 nA |

The leakage is the same with up and dn held high. Every open switch sits between nodes a few millivolts apart
with its gate beyond the rail, so only junctions leak, where the cut sources gave 0.36 to 0.41 nA at slow. The
cost is standby current: with en low the pump draws its operating current, 486 uA at tt and code 13 against
334 uA before.
