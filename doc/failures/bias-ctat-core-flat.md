# bias: the falling-current core did not fall

**Seen.** With mq1 at 2/2 (6 uA/um) the second core's Vgs sat at 0.81 V and moved 6 mV from -40 to
125 C, so its current was flat and could not set the tap reference's coefficient. At 20/2 (0.5 uA/um)
it moved -0.64 mV/K, still only -1000 ppm/K of current.

**Run.** `build/vco/s2/biast2.sp`, as in bias-ctat-core-start-up.md.

**Cause.** At that density a regular nfet of L = 2 sits near its zero-temperature-coefficient point: the
falling threshold and the falling mobility cancel.

**Fix.** mq1 is an lvt device of 40/2 (0.25 uA/um, weak inversion) and Rq 47 kOhm of xhigh_po, which is
flat over temperature on this kit. qr falls from 0.51 to 0.40 V over -40 to 125 C and the core current
with it.
