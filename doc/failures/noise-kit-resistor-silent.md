# Noise decks: the kit's xhigh_po body is silent

**Seen.** In `.noise`, an 11 kOhm `sky130_fd_pr__res_xhigh_po` (w = 1.41, l = 7.41, the loop filter's R1)
gave 0.137 pA/rtHz of short-circuit current at tt, against 1.228 pA/rtHz for 4kT/R (1.50 against 13.5
nV/rtHz as a voltage). `sky130_fd_pr__res_high_po` read its full 4kT/R.

**Run.** `python3 -m pytest -q tests/test_resistor_noise.py`, which writes both decks (bare and with the noise
added) at tt and at slow into its temporary folder.

**Cause.** The body of xhigh_po is written as a resistor whose value depends on its own voltage and the
substrate's. ngspice turns such a resistor into a behavioural source, which has no noise, so only the two
heads (about 1% of R here) are heard. high_po is built of plain resistors with a model, which ngspice gives
their thermal noise.

**Fix.** Noise decks go through `benches/model/resistor_noise.py`. Beside every xhigh_po it places a replica
held at the instance's terminal voltages (plus 5 mV) and a plain resistor on a node of its own whose voltage
drives a 1 mS VCCS across the instance. Before each noise analysis the run reads the replica's R and R_body
at the operating point and sets the plain resistor to R_body/(G·R)², so the instance gives 4kT/R at the
deck's corner and temperature. With it the same resistor reads 1.228 pA/rtHz at tt (R = 10.99 kOhm) and
1.321 pA/rtHz at slow (R = 12.61 kOhm, 125 C), both within 0.001% of 4kT/R.
