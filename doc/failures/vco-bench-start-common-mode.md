# vco bench: a start away from the running common mode misread the frequency by 10 MHz

**Seen.** With the top-biased core, runs started by a differential current kick read band 16 at
2.5565 GHz 4 ns after the start (tt, 0.85 V) and 2.5501 GHz at 28 ns, still falling. The same point
started on the running common mode read 2.5450 GHz at 2.5 ns and 2.5443 GHz at 28 ns. Started from the
old bench's `.ic` at 0.57 vdd, band 16 lost half its gain above 1.125 V and vctrl sat 2.4 mV high.

**Run.** `build/vco2/s/traj/`, `traj_ic/`, `traj_k30/` and `cal_tt/` (the bench's deck through
`build/vco2/s/drive.py`), tt, with the taps and varactor gates written out.

**Cause.** The top-biased tank idles at 0.69 V and runs at 0.53 V. A start from the idle point, or from
the old core's 1.03 V, steps the common mode, and each coupling capacitor drags its varactor gate by 0.1 V
or more. The gates return through their bias resistors (about 10 ns) and draw that charge from the taps,
which sag 47 mV and recover through the ladder.

**Fix.** Each run starts with `.ic` 50 mV either side of the running common mode of its corner (0.535,
0.555 and 0.545 V at tt, slow and fast). The start error then decays with about 0.9 ns: the last window
reads 0.2 MHz low on average against a 7 ns run. Note that a wake in the chip starts from the parked
tank, which is the same kind of step; the relock and gate benches see it (vco-tap-recharge.md).
