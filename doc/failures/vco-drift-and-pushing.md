# vco: drift and pushing still over their limits

**Seen.** At tt (schematic), with the taps from tref and a flat tail reference, each band's f(vmid)
moves 11.6 MHz (band 31), 12.1 MHz (band 16) and 14.9 MHz (band 0) over -40 to 125 C, against 10 MHz.
Pushing on band 16 at vmid between 1.71 and 1.89 V is -96 MHz/V with the bias block on the same supply
and -61 MHz/V with the bias block held at 1.8 V, against 20 MHz/V. The gain of band 16 departs 21.7%
from its mean over 0.3 to 1.4 V, against 15%.

**Run.** `VCO_TUNING_DOCS=$PWD/doc signoff sim signoff/echlo.toml char_vco --corner tt --out
build/vco/table_tt`, then the same run's waveforms measured again with the settling limit at 4 MHz
(`VCO_REMEASURE=1 VCO_TABLE=1 python3 benches/vco/run.py` in that run's folder).

**Attempts.**
1. Taps at fixed fractions of vdd, beta-multiplier tail: 30 to 49 MHz of drift (vco-tap-tempco.md).
2. Flat tail and taps scaled by a tref falling 820 ppm/K, varactor 697 units a side: band 16 moved
   about 14 MHz, read from the drift runs with the vctrl kick taken out by hand; pushing -140 and
   -92 MHz/V; range 2.34 to 3.01 GHz (first vco bench run at tt, build/vco/vco_tt).
3. tref falling about 1000 ppm/K, varactor 530 units a side, bank and fixed capacitance resized: the
   figures above.

**Cause.** Pushing is mostly the tank's own: with the references held the core still moves 61 MHz/V,
through the tank's common mode and the pair's capacitance. The 35 MHz/V between the two cases is the
tap current's supply dependence, since the tref mirror runs at 0.2 V of headroom under a 1.6 V top tap.
The drift left over is what the taps can take without losing more gain flatness at the corners.

**Fix.** Not done. The core needs the local regulator (a PMOS pass device and an amplifier on the bias
block's reference), and the tref output a cascode or a lower top tap; the remaining drift then wants a
separate compensation segment whose wells sit on a fixed node, so that the tuning taps can stay flat.
