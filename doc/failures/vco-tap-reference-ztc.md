# vco: a tap foot at the lvt PMOS's zero-temperature density sits too high

**Seen.** A diode-connected pfet_01v8_lvt at L = 2 um is flat over temperature near 13 uA/um, but its Vsg
there is 1.39 V at tt (1.28 V at 10 uA/um). As the ladder's foot, times (1 + Ra/Rb) of a rubber diode, it
would put the lowest tap above 1.3 V, where the lowest accumulation edge must sit near 0.3 V of vctrl and its
tap near 0.58 V. At the densities that give 0.5 to 0.6 V the diode falls 1.6 to 1.9 mV/K.

| density (uA/um, L = 2) | Vsg at tt, 27 C (V) | ss / ff shift (V) | dVsg/dT at tt (mV/K) |
|---|---|---|---|
| 0.1 | 0.528 | +0.083 / -0.082 | -1.79 |
| 0.2 | 0.579 | +0.081 / -0.081 | -1.69 |
| 1.0 | 0.750 | +0.076 / -0.074 | -1.37 |
| 4.0 | 1.007 | +0.070 / -0.067 | -0.85 |
| 10 | 1.284 | +0.080 / -0.070 | -0.23 |
| 13 | 1.386 | +0.087 / -0.074 | -0.03 |

**Run.** `build/taps/s/diode.py` (scratch script: a diode-connected device on a current source, `dc` of the
current at tt, ss and ff and at -40, 27 and 125 C), schematic.

**Cause.** Near its zero-temperature point the device is in strong inversion, 0.9 V above its threshold. Any
voltage made of a weak-inversion Vsg and a PTAT drop that is flat over temperature sits near 1.1 V for the
same reason. A foot that follows the varactor's process shift and sits near 0.6 V must fall with temperature.

**Fix.** The foot is a plain pfet_01v8_lvt diode at 0.2 uA/um (0.58 V, +0.07 / -0.07 V at slow / fast, -1.6
mV/K), and tref rises about 1000 ppm/K, so the ladder's drop grows with temperature and the upper taps
fall 0.7 to 1.0 mV/K, which is what the tank's own drift needs (vco-tap-drift-mix.md). Every tap moves
+0.07 to +0.10 V at slow and -0.07 to -0.08 V at fast with process, against the varactor's 0.112 V.
