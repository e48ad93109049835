# bias: second core stuck with its mirror gates pulled low

**Seen.** The first cut of the oscillator's second core (I = Vgs/Rq) gave 90 uA at ib_vco at -40 C and
50 uA at 125 C, where 20 uA was designed, with the mirror gate qg 1.0 V under vdd (tt, temperature swept
at 1.8 V).

**Run.** Scratch deck `build/vco/s2/biast2.sp` (bias block, ib_vco into a 1.7/0.3 diode, tref into
xhigh_po), `ngspice -b` with signoff's `.spiceinit`, `dc temp -40 125`.

**Cause.** The start-up copied the first core's: qs2 turns off the start-up pull-down once the core runs.
Its gate sat on qr, which is only 0.5 to 0.6 V here (0.68 V on vn in the first core), and a regular nfet of
2/0.5 could not overpower the weak pull-up. The start-up kept pulling qg down in normal running.

**Fix.** qs2 is an lvt device of 4/0.5, which takes the node firmly at the 0.5 V of a hot qr. The core now
gives 21.0 uA at -40 C and 18.2 uA at 125 C at tref, with ib_vco within 4.3% over temperature.
