# vco: taps that carry the whole temperature compensation lose the gain at the corners

**Seen.** With the old ladder (fixed fractions of vdd, so flat over temperature) band 16 moved from
2.578 GHz at -40 C to 2.540 GHz at 125 C at vctrl 0.85 V (tt process, 1.8 V), and bands 0 and 31 moved
49 and 30 MHz, with the bias block's beta-multiplier current in the tail. With a flat 20 uA in the tail
band 16 still moved 23 MHz. Shifting every tap by the 0.4 V that would cancel that, in a model of the
segments' large-signal capacitance fitted to the old tables, left the gain 28% off its mean at slow
and fast: at 125 C the lowered taps and the ss varactor's higher edge (+0.11 V) both move the edges
down, and at -40 C both move them up, so no set of taps under the bias block's headroom covers the
control range at both corners.

**Run.** Scratch decks in `build/vco/s1/` (bias block, vco, coil, running D1, three temperatures in one
ngspice session with `option temp`), run with `ngspice -b` and signoff's `.spiceinit`. The model was a
scratch script in `build/vco/model/` (not kept).

**Cause.** The kit's cap_var_lvt has no temperature term in its charge; the tank's drift comes from the
pair's and switches' capacitance and from the swing, which the PTAT tail current raised with
temperature. A tap shift is a vctrl shift, so full compensation by the taps slides the gain curve off the
fixed control range.

**Fix.** Two parts, both from the bias block's two-current scheme (a PTAT beta multiplier and a new
Vgs/R core that falls with temperature, mixed by parallel PMOS as in "A Low Power Fast Locking PLL
Frequency Synthesizer with Temperature Compensation", section III.A): ib_vco is mixed to be flat, which
takes out the swing's share, and tref falls about 1000 ppm/K into the xhigh_po ladder, whose resistance
is flat, so the taps scale down as it warms. The taps carry only as much as the gain spread allows; the
drift left over is recorded in vco-drift-and-pushing.md.
