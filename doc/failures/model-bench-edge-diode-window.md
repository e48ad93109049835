# Model bench: the output buffer's edge noise overstated at a diode node

**Seen.** The first complete run at tt gave jitter_output_buffer_ps = 2.49, almost all of it from the output
buffer's NMOS mirror node fb (2,474 fs of the fabric edge's timing), whose slope at its crossing is 0.71 V/ns
over a 135 ps window.

**Run.** `build/model/rp1` (the bench replayed on the ngspice output of `build/model/tt1`, tt).

**Cause.** Noise charge was taken over the whole time from the rail to the crossing, which holds for a node that
a switching current charges. A diode-connected node follows its current instead: its own conductance (about
1 mS) drains the charge within C/G, about 10 ps, so its noise is i/G, not Q/C over 135 ps.

**Fix.** The AC run of each hold also reads the node's conductance, and the window is cut to the node's time
constant: (τ/2)(1 − e^(−2T/τ)) for the white part and τ(1 − e^(−T/τ)) for the slow part, τ = C/G
(`edges.node_psd`, tested on a 1 mS node). The node then takes 415 fs and the output buffer 0.449 ps at tt,
still the largest of the block terms: the buffer's folded mirrors turn D1's 0.5 V swing into a 0.7 V/ns ramp at
fb, where the mirror transistors' flicker noise moves the edge.
