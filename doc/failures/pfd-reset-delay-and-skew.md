# PFD: reset delay short, complement edges skewed

**Seen.** With four `inv_1` in the reset path the delay line measured 111 ps, under the 150 to 250 ps
required. The complements upb and dnb led up and dn by 46 ps and 41 ps, and the rising pair crossed at 0.63 V
while the falling pair crossed at 1.0 V.

**Run.** `signoff sim signoff/echlo.toml blk_pfd --corner tt --out build/signoff/pfd_tt` (delay_line,
skew_up_ps, skew_dn_ps, cross_*).

**Cause.** An `inv_1` loaded by one more `inv_1` switches in about 28 ps. The always-on transmission gate in
the complement path had the same widths as the output inverter, and with both of its devices conducting it
was faster than that inverter.

**Fix.** Six inverters in the reset path (165 ps at tt) and transmission gates of half width (NMOS 0.65 um,
PMOS 1.3 um). The skews dropped to 12 ps and 11 ps and all four crossings lie between 0.83 and 0.87 V.
