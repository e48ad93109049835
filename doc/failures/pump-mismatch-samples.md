# Pump: up/down mismatch of 3.8% in the mismatch samples

**Seen.** With the regulated UP cascode in place, the nominal mismatch was within ±0.7% at every corner, but
the pump bench's ten mismatch samples at tt gave −3.6% to +3.8% (4 of 10 beyond ±2%) at 0.3 and 1.4 V.

**Run.** `signoff sim -j 2 signoff/echlo.toml pump --out build/pump/pump_all` (mismatch_lo_pct,
mismatch_hi_pct), then a pump-only deck at tt with mismatch on, twenty seeds, printing the currents of the
reference, its copy and the mains (scratch, not kept).

**Cause.** Three terms, all in the ratio of the UP mains to the DN side, since the reference main itself
cancels:
- the DN reference copy was an lvt PMOS of 120 um2, and the kit gives lvt PMOS 10.9 mV um of threshold
  mismatch (standard PMOS 5.9, NMOS 3.4), so one sigma was 1.0 mV or 1.4% of current;
- the copy's cascode on vbcp put its drain 8 mV under the reference main's, 1% more current, because the two
  cascodes' drains sit 0.7 V apart; a systematic 5 mV offset of the first regulator had hidden this at nominal;
- that first regulator was built of 2 to 8 um2 lvt devices, about 10 mV of offset at one sigma, and the mains
  near 0.16 V of drain voltage move 0.13% a millivolt.

**Fix.** The DN copy and its NMOS diode are four times the area at the same density (80 uA in place of 20 uA),
the copy's cascode is regulated to the reference main's drain by a second amplifier, and both amplifiers use
devices of 16 um2 or more with standard-Vt PMOS. In the pump-only deck one sigma fell from 1.65% to 1.03% over
twenty seeds (mean −0.24%). The pump bench's ten samples (`signoff sim -j 2 signoff/echlo.toml pump --out
build/pump/pump_final`, schematic, pump codes 0 to 2 for the oscillator as it then stood) now give −1.43% to
+2.40%, one sigma 1.37%, with one sample over 2% (+2.40% at 0.3 V, +2.08% at 1.4 V). The pump draws about
85 uA more, 498 uA at tt in the block deck's lock transient. The rest is the lvt threshold mismatch of the UP
mains and the DN copy; halving it again would mean standard-Vt mirrors, which the reference's 1.3 V gate bias
does not allow as drawn.

It came back when the enable and force changes added and removed devices, which gives each sample new draws:
`signoff sim -j 1 signoff/echlo.toml pump --out build/cp2/pump_samples` (schematic, tt, pump code 0 in every
sample) gave −2.08% to +2.29%, one sigma 1.38% at each end, three samples beyond 2%. Longer mirrors halved it
without standard-Vt devices: every mirror device on vbp and vbn (the reference main, the DN copy, the UP mains
and the bleed replica's, the DN diode, the DN mains and the bleed's) is now 2 um long at the W/L it had at 1 um,
four times the area at the same current and the same gate voltages. The bleed devices needed 0.133 of their
segments' width for 0.12 of the current at that length. `signoff sim -j 2 signoff/echlo.toml pump --out
build/cp2/pump_samples_l2` gives −0.97% to +1.34% on the same draws, one sigma 0.74% at each end, and the supply
current is unchanged. The same ten samples at the other corners (`--corner slow --samples 10`, `--corner fast
--samples 10`) give −0.86% to +1.59% at slow (code 0) and −1.31% to +1.72% at fast (codes 1 to 8), so every
sample lies within 2% at every corner.
