# Pump: replica node pulled away from out at lock

**Seen.** In the lock transient vctrl fell by 0.54 mV every reference cycle, about 67 fC a cycle more discharge
than the DC currents and the pulse widths predict, and rep stood up to 124 mV (30 mV on average) away from out.

**Run.** `signoff sim signoff/echlo.toml blk_cp --corner tt --out build/signoff/cp_tt` (vctrl_drift_mv_per_cycle,
rep_error_max, rep_error_avg), with the first 2 pF replica capacitor. That run had code 22 (see
pump-bench-code-wiring).

**Cause.** At lock the UP pulse is 0.12 T longer than the DN pulse, so for that time the DN sink draws from rep
alone. On average rep loses 0.12 I_cp, which the single-stage replica amplifier can only return with an input
error of I/gm, tens of millivolts. The UP switch node pu carries the cascodes' drain capacitance, roughly
0.6 pF, and took that error to out as charge at each UP edge.

**Fix.** A PMOS source of 0.12 of each UP segment, on the segment's switched gate, feeds rep, so the
amplifier carries only the mismatch. The replica capacitor is 8 pF, which holds the dip over a 1.2 ns pulse
near 20 mV. At tt and code 13 rep stays within 37 mV of out, 15 mV on average, and the drift fell to
−0.28 mV a cycle. That remainder is still 35 fC a cycle, so at lock the loop will settle with the UP pulse
about 0.27 ns longer than the 1.2 ns the bleed alone needs. It is a static offset, not ripple, and its cause
(switch charge injection or the remaining charge sharing on pu and nd) is not yet separated.
