# vco bench: a band step moved vctrl

**Seen.** After the step to band 31 in a stepped run at vctrl 0.3 V (tt), vctrl read 0.318 V and the
frequency was still falling 1.5 MHz a nanosecond.

**Run.** As in vco-band-driver-edges.md.

**Cause.** Each band has its own swing and so its own tank common mode, and the common mode reaches the
varactor wells through the coupling and varactor capacitance. With only R3 and C3 between vctrl and its
source, the charge leaves in about 40 ns, far longer than a band's dwell. In the loop C1 takes it.

**Fix.** The bench no longer steps bands or vctrl inside a run (vco-bench-vctrl-step.md): each point is
its own run from its own operating point, with vctrl through 200 Ohm and C3, and the bench fails when the
mean vctrl over a window sits more than 5 mV from its source.
