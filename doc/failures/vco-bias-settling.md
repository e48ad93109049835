# vco: frequency crept for 100 ns after start-up

**Seen.** Band 16 at 0.85 V (tt) rose from 2.714 to 2.721 GHz between 7 ns and 110 ns after a differential
start, still moving at the end. The varactor gates sat 45 mV above their taps, and the switch nodes of the
on bits had pumped up to 37 mV.

**Cause.** The swing rectifies on the varactors' nonlinear charge and on the forward-biased switch
junctions, and both nodes could only settle through 50 kOhm: 40 to 60 ns against 1.2 pF. A 7 MHz creep is
half a band step, and it made every tuning point depend on how long the run was.

**Fix.** The varactor gate resistors went to 6.2 kOhm (about 8 ns, 4% of the tank loss). Each bit gained a
pair of small NMOS that ground its switch nodes while it is on, so only the off state, at VGS = -vdd with
reverse-biased junctions, is held through the 50 kOhm resistors. The same point now moves 0.5 MHz
between 20 and 50 ns.
