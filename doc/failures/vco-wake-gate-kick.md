# vco: the tail gate kicked at wake behind a slow filter

**Seen.** With the tail's gate filter slowed to a pole of a few kHz (vco-tail-noise.md), a wake from a
long standby pulls the tail gate 5 to 13 mV down within the first nanoseconds. The filter alone would hold
that error for its time constant (10 us at 440 kOhm, 50 us at 2 MOhm), so the tail would run 0.2 to 0.5 mA
high through the whole relock.

**Run.** `signoff sim build/tail/echlo_scratch.toml blk_vco_wake --corner C --out build/tail/wake_C`, a
scratch copy of `signoff/echlo.toml` with the deck `benches/blocks/vco_wake.sp` added; the attempts below
ran the same deck on scratch copies of the netlists.

**Cause.** Parked, the tail's drain sits at vdd with no current, so its channel is in triode. At wake the
drain falls 0.4 to 0.5 V and the channel pinches off; the gate loses the charge of the drain overlap and
of the channel, and only the filter's resistor can bring it back from the bias mirror. With the old
4.3 kOhm filter the same kick was there but decayed in about 100 ns.

**Attempts.**
1. A 1 um NMOS bypass across the filter resistor, its gate held high while parked and released through
   1.5 MOhm and 2 pF: the bypass weakened about 0.7 us after en, with the gate still 2.5 mV low (quiet
   run, tt).
2. A 0.22 pF MIM from en to the tail gate to cancel the kick's charge: 50 ns after wake the gate sat
   within 0.6 mV and the frequency within 0.11 MHz, but the MIM acts on en's edge while the tail's kick
   follows the drain over nanoseconds. The gate went 7 mV high first and the tail was still off 1 ns
   after en, so the tank took 11.4 ns to reach 95% of its amplitude instead of 5.9. Dropped.
3. The bypass at 4 um, its gate released through 2 MOhm and 4 pF (about 8 us): the gate returns through
   the bias mirror's diode in about 0.2 us, the bypass opens 2.7 to 3.6 us after en, and the quiet run
   leaves the gate within 0.08 mV at 5 us.

**Fix.** Attempt 3. While parked the bypass also holds the gate on the mirror, and at power-up it charges
the 20 pF before the first en. The restart is as before: the table gives the woken tank against one
started running from the same operating point, 5 fC into one side 0.1 ns after en.

| figure | tt | slow | fast |
|---|---|---|---|
| filter pole (kHz) | 3.03 | 2.45 | 3.93 |
| filter at 1 MHz (dB) | -50.4 | -52.2 | -48.1 |
| tail current 1 to 2 ns after en, of its running value | 83% | 53% | 111% |
| tank at 95% of its running amplitude, after en (ns) | 5.9 | 8.9 | 4.0 |
| gate 1 to 2 ns after en, against running (mV) | -8.4 | -4.9 | -12.7 |
| gate 45 to 55 ns after en (mV) | -10.5 | -11.7 | -9.5 |
| frequency 45 to 55 ns after en, against running (MHz) | -1.76 | -0.25 | -5.46 |
| bypass open after en (us) | 3.24 | 3.63 | 2.74 |
| quiet run: gate at 1 us and at 5 us (mV) | -0.014, -0.045 | -0.19, -0.090 | -0.003, -0.055 |

Schematic, from `build/tail/wake4_tt`, `wake4_slow` and `wake4_fast` with the 2 MOhm filter (CPU 229, 137
and 368 s, `/usr/bin/time`, with the machine shared). With the old 4.3 kOhm filter the same deck at tt
(`build/tail/wake_base_tt`) gave 85%, 5.7 ns and -2.18 MHz, and the gate came back in about 100 ns rather
than 0.2 us. A Q = 10 tank cannot grow from a few millivolts to its amplitude within a nanosecond; what
the park switch's place gives is a tail current at 53 to 111% of its running value one to two nanoseconds
after en, as before.
