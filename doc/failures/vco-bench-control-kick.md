# vco tuning bench: start-up moved the control voltage

**Seen.** In the tuning deck, band 16 set to vctrl 0.3 V read 0.353 V at the varactor wells 10 ns after a
differential start, and still 0.313 V at 50 ns (tt). The frequency drifted with it, about 1.2 MHz over the
measurement window.

**Cause.** The operating point puts the tank at 0.90 V, but it oscillates around 1.02 V. That 0.12 V common-mode
step reaches the wells through about 1.1 pF of coupling and varactor capacitance, and the only way back
is through R3 (15 kOhm, 1.5 pF, 22 ns). In the loop the charge returns as the gate bias settles, and C1
holds vctrl. The bench has only R3 and C3, so the step stays.

**Fix.** The differential start is centred on 0.57 vdd, the oscillating common mode, so the step is small.
vctrl is now within 5 mV of its source 20 ns after the start, where the timing window begins.
