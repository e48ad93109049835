# vco bench: a vctrl step or a band step takes tens of ns to settle

**Seen.** Band 16 at tt with vctrl stepped from 0.3 to 1.4 V through 200 Ohm: the frequency reached
2.5992 GHz 3 ns after the step and was still rising 0.2 MHz/ns 30 ns later (2.6052 GHz at 38 ns), about
8 MHz short of its end. With the taps forced from ideal sources the creep was the same. Stepping band
bits on at a fixed vctrl (codes 0, 1, 3, 7, 15, 31 every 4 ns) gave 0.6 to 2.8 MHz of creep after each step.
A run from its own operating point was within 0.1 MHz of a 100 ns run after 4 ns.

**Run.** Scratch decks in `build/vco2/s/` (`step.sp`, `step_e1.sp`, `long_real.sp`, `ch/`), bias block,
oscillator, coil and D1 at tt, `ngspice -b` with signoff's `.spiceinit`.

**Cause.** A vctrl step moves the charge of every varactor. The gate side settles through its bias
resistor and coupling capacitor (6.5 kOhm and 1.8 pF, 12 ns), and the taps behind them through the ladder
(tens of ns). A band step changes the swing, which moves the gates the same way, and a bit switched off
recharges its switch nodes through 54 kOhm.

**Fix.** The bench runs each point as its own transient from its own operating point, several runs to an
ngspice session (`alter` and `option temp`, so the kit loads once), with the frequency from interpolated
crossings over the last two periods. The test that a stepped figure agrees with a separate run became a
test that a short run agrees with a 7 ns run of the same point within 0.5 MHz.
