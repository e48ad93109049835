# PFD: reset delay under 150 ps at the fast corner

**Seen.** The six-inverter delay line gave 165 ps at tt, 217 ps at slow and 132 ps at fast, against at least
150 ps at every corner. At the crossings it ran from 131 ps (ff, 1.89 V, −40 C) to 226 ps (ss, 1.71 V,
−40 C).

**Run.** `signoff sim signoff/echlo.toml blk_pfd --corner fast --out build/pump/pfd_fast` (delay_line), and
scratch decks of the detector alone at the fifteen crossings, built from that run's header (not kept).

**Cause.** A chain of gates follows the process and the supply together, so it spreads 1.64 times over the
corners. The first replacement, an RC of xhigh_po and MIM behind one inverter, spread more (326 to 664 ps,
2.0 times): the kit moves both the poly and the MIM with the process corner (res and cap high at slow, low at
fast), and in ngspice the xhigh_po body is a behavioural resistor whose model temperature coefficients are not
applied, so its resistance does not fall when hot as the model card says (19.83 kOhm at −40 C and 19.81 kOhm at
125 C at tt, against 3.40 and 3.68 kOhm for a high_po of the same size).

**Fix.** The RC is 9.4 kOhm of xhigh_po into the gate capacitance of a 1.5 by 1 um PMOS held in inversion, behind
one inverter and ahead of another. Gate oxide moves far less with the corner than MIM, and the RC part does not
follow the supply. `signoff sim signoff/echlo.toml blk_pfd --corner tt|slow|fast --out build/pump/pfd2_CORNER`
(schematic) prints reset_delay_ps of 204 (tt), 258 (slow) and 167 (fast), a spread of 1.54 times. The scratch
decks of the detector alone, without its output drivers (about 10 ps less than the block deck), gave 157 to
243 ps over the fifteen crossings, the least at the fast corner itself. The block deck was not run at the
crossings.
