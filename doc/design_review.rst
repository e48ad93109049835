Design review
=============

The plan was reviewed six times (the fifth and sixth rounds, W and X, are at the end). The first round read the first plan before any circuit existed, by hand
calculation only; the second read the revised plan again for mode changes; the third read the first transistor
loop's netlists, benches and waveforms and ran the block decks at slow and fast; and the fourth read revision 3
of the plan for faults in what it changed, by hand and with a linear model of the loop. Each round's reviewers
had no part in the plan and got only the requirements and the plan. Every finding below gives the failing case,
its severity, the fix (or the reason for none) and the test or run that covers it in the project now. Where a
finding is not covered yet, the row says so and the open list (``signoff/pending``) carries it. The runs named
here are the benches of ``signoff/echlo.toml``; their figures are in the README's results table.

A fifth finding came out of building the logic (V1, at the end). It changed a rule of the first round and was
reviewed the same way.

First round (R1 to R15)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Filter poles placed as if independent: with C3 close to C2 the true poles sit at 2.16 and 18 MHz; at tt the
       phase margin is 50.6° and the bandwidth 1.55 MHz, over the 1.4 MHz limit.
     - high
     - New filter from the full network with the varactor load (C1 120 pF, R1 11 kΩ, C2 3 pF, R3 15 kΩ, C3 1.5 pF);
       bandwidth means the closed-loop −3 dB bandwidth. R3 is now 8 kΩ, for the varactor load measured on the
       transistors (``doc/failures/lpf-r3-varactor-load.md``).
     - ``tests/test_model_loop.py`` (the first plan's values give 50.6° and 1.55 MHz); ``model`` bench at every
       corner, band and lock point; ``lpf`` block deck (AC against the formula)
   * - R2
     - Untrimmed loop gain spreads ×0.7 to ×1.35; short counts measure K_vco only to ±25–60%.
     - high
     - Gain calibration after every band choice, 2048-T_ref counts, 5-bit pump code with steps under 6%.
     - ``band_search`` and ``tests/test_logic_rules.py``; logic bench cold starts (icode within one step of the
       ideal); the loop and model benches choose the pump code by the same rules
   * - R3
     - Wake restart error of nanoseconds from free-running dividers, a discarded modulator residue and an enable race.
     - high
     - Dividers held and released together by a latch on a reference edge, first count preset, park on a small
       residue, PFD enabled on the reference falling edge.
     - release latch and preset in ``pcount``; logic bench wake cases; ``relock`` bench (restart error swept over
       the release phase)
   * - R4
     - Phase error undefined in fractional mode: the PFD always sees the modulator's ±0.8 ns.
     - medium
     - Judge the corrected error t_fb − t_ref − T_vco·Σ(y − frac).
     - ``tests/test_measure.py`` (known step with a modulator pattern)
   * - R5
     - No headroom for the tank's temperature drift after search.
     - high
     - 5-bit bank, varactor span of at least 80 MHz a band.
     - ``vco`` bench (least span and drift at every corner)
   * - R6
     - MIM corners move the range by ±5%, so slow misses the top and fast the bottom.
     - high
     - Cover 2.36 to 2.87 GHz at tt.
     - ``vco`` bench (range rows at tt, slow and fast)
   * - R7
     - A dead loop preset close to lock still "locks" in a short bench.
     - high
     - Start 30 mV off with a 1 ns step; lock judged on the corrected error with vctrl settled.
     - ``tests/test_measure.py`` (dead loop, wrong sign, no step and slow loops give locked = 0)
   * - R8
     - The whole transistor loop may take over 30 minutes a corner.
     - medium
     - Time it at tt first; use the split run where it is too slow.
     - ``doc/runtime.md``
   * - R9
     - A live S changing mid-count gives a wrong modulus.
     - high
     - P and S latched at load; logic constrained to the load edge.
     - ``div`` bench (every period counted, codes changing every period, at every corner)
   * - R10
     - The loss-of-reference detector aliases and is blind while fb stops.
     - high
     - lor_detect on its own ring with a 2-flop synchroniser and a quiet-sample threshold calibrated against the
       reference (see U2).
     - logic bench (stuck high and low at 16 phases and 5 ring speeds, 10,000 periods with jitter and no false lor)
   * - R11
     - Exact count equality makes the lock detector flap.
     - medium
     - Slips seen in the reference domain from UP or DN sampled at the reference's falling edge (the unlock rule
       changed by V1).
     - logic bench (1 ms in lock with the modulator's pattern, no drop; one swallowed fb pulse drops lock)
   * - R12
     - Jitter budget short: modulator folding through pump mismatch, unbudgeted phase spacing error.
     - high
     - New filter, one-sided bleed of 0.12·I_cp, counter output retimed on a D1 edge.
     - ``tests/test_model_noise.py`` (bit-true modulator through a piecewise-linear pump, folding with and without
       the bleed); ``model`` bench's jitter by source
   * - R13
     - Kit flip-flops cannot switch the phase mux within one VCO period.
     - high
     - TSPC select flops on the current phase's falling edge, switching while both phases are low.
     - ``div`` bench (window slack at every corner), on the schematic. On the extracted layout, the
       ``prescaler`` bench of ``signoff/prescaler.toml``, which the prescaler misses (open,
       ``doc/failures/prescaler-extracted-converter.md``); the div bench does not run the extracted prescaler yet.
   * - R14
     - Kit flip-flops cannot synchronise the output gate at 1.33 GHz.
     - high
     - TSPC synchroniser in the f_vco/4 domain and a latch gate at the fabric rate.
     - ``gate`` bench (enable swept over a period at every corner)
   * - R15
     - Per-bit synchronisers can load a torn N for one fb cycle.
     - medium
     - Hold register and toggle handshake, N applied on an fb edge.
     - logic bench (N written in lock, the modulator sees only the old and the new value)

Second round (S1 to S6)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Standby waits for a modulator residue within T_vco/8. At N = 25.25 with dither off, writing N = 26.0 while the
       first accumulator holds 0.5 leaves it there, so the residue stays at ±0.5 T_vco and the oscillator never
       parks; with dither the wait is at least 3.9 ms.
     - high
     - Park after 16 fb cycles at most, holding the residue; the first count on wake takes it in whole VCO cycles.
     - logic bench (that case parks at the 16th edge with the residue held)
   * - S2
     - Retiming the counter output on one D1 edge gives only even spacings: N_inst = 25 comes out as 24, 26, 24, 26.
     - high
     - Retime on the D1 edge whose parity matches the selected phase; every fb period is checked on its own.
     - ``div`` bench at every corner, and its fault ``tests/faults/div_one_edge.patch``
   * - S3
     - The loss-of-reference clock is a divided D2 phase, which the wake hold stops; with the reference gone at
       wake the IP waits in the hold forever.
     - high
     - lor_detect runs on the lor_osc ring, which runs whenever the IP is powered (see U2).
     - logic bench (reference lost in the wake hold); ``blk_lor_osc`` deck
   * - S4
     - A loss of reference during the band search is resumed as a wake with an unfinished band.
     - high
     - A calibration-valid flag decides between search and wake when the reference returns.
     - logic bench (losses during the search and the gain calibration search again; the others wake)
   * - S5
     - The restart preset is chosen per corner, but a chip has one; one step is four VCO cycles.
     - high
     - The first count is set in single VCO cycles from the held residue and the lock lag by one mechanism.
     - logic bench (wake's first count); ``relock`` bench at every corner with the same mechanism
   * - S6
     - An N write inside the band is not searched again and eats the drift headroom.
     - medium
     - Search again when the target lies more than W from the band's own f(vmid) (see U3).
     - logic bench (−40 °C search at 26.00, write of 26.16)

Third round (T1 to T9): the first transistor loop
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The oscillator pushed −84 MHz/V at slow, over its own gain of 63.5 MHz/V: its varactor taps were fractions
       of vdd, and 100 nV/√Hz on the supply gave about 0.5 ps of jitter.
     - high
     - Taps from a reference current in ``bias`` that does not follow vdd, each bypassed by a MIM; the core moved
       under a PMOS tail, so the tank's common mode no longer rides on vdd.
     - ``vco`` bench (pushing with the references moving and held, every corner); ``model`` bench's supply term
   * - T2
     - At slow the pump's UP cascode left saturation near 1.4 V: −3.4% up/down mismatch at code 31.
     - high
     - Regulated UP and DN-copy cascodes; the control range stays 0.3 to 1.4 V.
     - ``pump`` bench (I_up and I_dn at both ends of the range for each mismatch sample); ``blk_cp`` deck
   * - T3
     - The converters' duty was 44% at slow and 56% at fast, 41% and 63% in the chain, and the mux window shrank.
     - medium
     - Converter repaired for duty in the chain.
     - ``div`` bench (window slack and phase high times at every corner); ``blk_cml2cmos`` and ``blk_cml2cmos_ac``
       decks; all on the schematic. Extracted, the retiming converters run and the phase converters still lose
       edges (``prescaler`` bench, open, ``doc/failures/prescaler-extracted-converter.md``).
   * - T4
     - A band spanned 70 MHz at slow, under the 80 MHz that the drift allowance needs.
     - medium
     - More varactor per segment with the new taps.
     - ``vco`` bench (least span at every corner)
   * - T5
     - The PFD's reset delay was 132 ps at fast, under the 150 ps planned; an inverter chain spreads 1.64×.
     - medium
     - An RC delay of poly into a gate capacitance.
     - ``blk_pfd`` deck at every corner; the loop bench measures the DN pulse at its corner
   * - T6
     - The coil's series resistance gave Q = 10 alone, but the whole pi model came to 9.4.
     - low
     - Series resistance sized for Q = 10 of the whole model.
     - ``blk_coil`` deck
   * - T7
     - A synthetic record settling with a 100-period constant passed the lock judgement; the ten transistor cycles
       started 2.8 ns from the real lock with the tank at rest.
     - high
     - A trend bound (first and last 10-period means within 5 ps); the ten cycles start from the settling run's
       final filter state and measured lag, with reference steps of +100 ps and −200 ps inside the run.
     - ``tests/test_measure.py`` (constants of 60 and 100 periods give locked = 0, 10 periods locked = 1);
       ``tests/test_shortrun.py``; ``loop`` bench at tt, slow and fast (``build/me/loop6_C``: locked = 1 at each,
       start gaps within 1.6 mV and 3.7 ps)
   * - T8
     - The behavioural oscillator was fitted at 0.75 to 0.95 V and used down to 0.82 V with lock at 0.978 V;
       latencies kept their tt values at every corner.
     - high
     - Fit about the lock point over the run's swing, refuse a root outside the fit, measure every latency,
       filter value and the modulator's delay at the corner. Each fit level is its own run from its own
       operating point with the filter on vctrl (``doc/failures/loop-fit-held-levels.md``).
     - ``tests/test_loop_fit.py`` (root outside the span refused, value parser, error scan with a stand-in
       simulator, every failing condition of ``locked``, the pump transfer, the start's phase step); ``loop``
       bench
   * - T9
     - 130 CPU-minutes for the first loop alone, where CI must land in 120 minutes on two cores.
     - high
     - Every bench and fault given a CPU allowance, the whole run within 200 CPU-minutes.
     - ``doc/runtime.md``

Fourth round (U1 to U6): revision 3
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - The bleed holds fb about 1.2 ns behind the reference, so a first count corrected by the residue alone
       restarts 1.3 ns off: 2.7 to 3.0 µs to relock at 125 °C and gain ×0.75.
     - high
     - First count = held residue + lock lag (0.12·N VCO cycles), rounded once; park when that lies within
       T_vco/8 of a whole cycle; the release latch aims at the VCO edge nearest the reference edge.
     - ``tests/test_logic_rules.py`` and the logic bench's wake; ``relock`` bench (release phase swept, real lag,
       adverse leakage, gain ×0.75)
   * - U2
     - The loss-of-reference clock stopped in the wake hold and in standby, so a loss was seen only after wake.
     - high
     - lor_detect on the lor_osc ring (225 to 334 MHz over the corners), with its quiet threshold taken from the
       ring's own period against the reference.
     - logic bench (losses in standby, the wake hold, the search and lock at the ring's slowest and fastest
       speed); ``blk_lor_osc`` deck at every corner
   * - U3
     - One band step of in-band allowance let a write at −40 °C run vctrl into the rail on warming.
     - high
     - Nearest band (one more count); search again when the target lies over W = 15 MHz from the band's own
       f(vmid); drift allowance D = 25 MHz.
     - logic bench (−40 °C case, from the fast corner's tuning table); ``model`` bench's lock points over W and D
   * - U4
     - The loop bench spent the CPU budget: two ten-cycle runs and a long settling run a corner.
     - high
     - Both step signs in one ten-cycle run; the restart error measured on the divider path from a source; short
       pump samples; an allowance for every bench.
     - ``loop``, ``relock`` and ``pump`` benches; ``doc/runtime.md``
   * - U5
     - Taps from a plain beta-multiplier current drift 59 to 71 MHz a band over temperature; pushing has causes
       other than the taps.
     - high
     - Tap current mixed from a PTAT and a falling core, as the static temperature compensation of "A Low Power
       Fast Locking PLL Frequency Synthesizer with Temperature Compensation", section III.A, does; pushing
       measured with the references moving and held.
     - ``vco`` bench (drift of bands 0, 16 and 31 over −40 to 125 °C, pushing both ways)
   * - U6
     - Calibrated gain ±15% at vmid times K_vco's ±20% over the range gave 0.69 or 1.435 MHz.
     - high
     - Calibration residual ±10%, K_vco within ±15% over the range, the model evaluated at every lock point of W
       and D.
     - ``model`` bench (every band in use at the lock points of W and D): bandwidth 0.904 to 1.122 / 0.876 to
       1.142 / 0.887 to 1.193 MHz at tt / slow / fast (``build/me/model_C``); ``vco`` bench's gain spread over ±D,
       still 16.5% at slow against ±15% (``signoff/pending``: ``vco-gain-spread``)

Fifth finding (V1): the unlock rule
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - One swallowed fb pulse leaves UP high across one falling edge of the reference only, since the tristate
       PFD re-pairs on the next fb edge; R11's rule of 2 dirty samples in 16 never drops lock on a single slip.
     - medium
     - Lock is dropped at the first dirty sample. Sampled at the falling edge, 5 ns from the locked loop's
       pulses (under 2.5 ns), a dirty sample can only be a slip, so the window guarded against nothing.
     - logic bench (swallowed fb pulse drops lock; 1 ms in lock with the modulator's pattern does not)

Fifth round (W1 to W11): the corners
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The model's gain was a three-point fit; the measured curve gives 1.45 to 1.47 MHz at fast.
     - high
     - Tuning of the lowest, centre and highest bands in use at 0.05 V steps, monotone interpolation; the code from the logic's own counts.
     - ``tests/test_model_tuning.py`` (an S-shaped curve a quadratic misreads); ``model`` bench at tt, slow and fast (``build/me/model_C``)
   * - W2
     - Tap plan spreads K_vco 2.4 to 1 over the window.
     - high
     - Taps at 0.58 / 0.77 / 0.93 / 1.18 / 1.42 V at tt from a reference that follows the varactor; the pump moved to 3.55 µA × (17 + icode).
     - ``vco`` bench's lock_spread (9.8 / 16.5 / 11.6%; the ±15% aim is missed at slow, ``signoff/pending``: ``vco-gain-spread``); model rows bw_min and bw_max met at every corner; logic bench cases 11 MHz from f(vmid)
   * - W3
     - Converter without load margin.
     - high
     - The retiming converters have an AC-coupled gain stage (``cml2cmos_ac``); the phase converters not yet.
     - Extracted ``prescaler`` bench: C4 and C5 run at every corner, the phase converters and mux still fail (``signoff/pending``: ``prescaler_count``, ``review-W3``).
   * - W4
     - Lock evidence bounds the sign, not the size.
     - high
     - Not built yet.
     - Not covered yet (``signoff/pending``: ``review-W4``).
   * - W5
     - CPU figures read with the cores shared.
     - medium
     - Not built yet.
     - Not covered yet (``signoff/pending``: ``review-W5-X5``, ``cpu-budget``).
   * - W6
     - An out-of-range ratio is taken silently.
     - medium
     - Not built yet.
     - Not covered yet (``signoff/pending``: ``review-W6``).
   * - W7
     - The spur row was judged at tt alone.
     - medium
     - The locked row ``spur_corners``: the spur at tt, slow and fast with nominal devices.
     - ``pump`` bench at every corner in CI
   * - W8
     - The oscillator's slow noise was missed.
     - high
     - Tail gate filter 2 MΩ with 20 pF (pole 2.5 to 3.9 kHz), its resistor's noise counted; tap filters 0.8 MΩ with 10 pF; a bypass for the wake; sensitivities from held steps, checked by a 2 MHz sinusoid.
     - ``tests/test_slow_noise.py`` (a known FM gives its sideband); ``char_slow_noise`` bench; ``model`` bench's oscillator_slow term (0.223 / 0.171 / 0.269 ps); the sinusoid reads 0.9 to 2.7 dB above the step (``signoff/pending``: ``slow-noise-tail-dynamic``)
   * - W9
     - The kit's poly resistors are silent in ``.noise``.
     - high
     - Each kit resistor's 4kT/R added in every noise deck (``benches/model/resistor_noise.py``).
     - ``tests/test_resistor_noise.py`` (one kit resistor gives 4kT·R at each corner); ``model`` bench
   * - W10
     - PFD, dividers, retimed phases and output buffer left out of the jitter; the modulator extended below its bins.
     - medium
     - Edge noise from ``.noise`` through their transfers (``benches/model/edges.py``); the modulator's closed form below its third bin.
     - ``tests/test_model_edges.py``; ``model`` bench's jitter by source at every corner
   * - W11
     - An operating point outside the rails reads as a circuit failure.
     - medium
     - Not built yet.
     - Not covered yet (``signoff/pending``: ``review-W11``).

Sixth round (X1 to X5): revision 4
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - A one-sided count bracket misreads K at the lock point.
     - high
     - Counts at all three force levels; K interpolated between the secants' midpoints to the predicted lock point.
     - ``tests/test_logic_rules.py``; logic bench (lock points at vmid and the ladder ends); ``model`` bench (the logic's code at every lock point)
   * - X2
     - An in-band N write keeps a code taken elsewhere.
     - high
     - The counts are kept and every in-band write recomputes icode.
     - logic bench (writes to both ends of W, the code recomputed; the −40 °C write)
   * - X3
     - Tap edges move with process.
     - high
     - Taps from a reference on the varactor's own process.
     - ``vco`` bench's lock_spread at slow and fast
   * - X4
     - Pump range and step can't both hold.
     - high
     - 3.55 µA × (17 + icode): 60 to 170 µA at tt, every step ≤ 5.92%.
     - ``blk_cp`` deck (every code's current and step); ``pump`` bench
   * - X5
     - The levers were credited against contended figures.
     - medium
     - Not built yet.
     - Not covered yet (``signoff/pending``: ``review-W5-X5``).

The model figures of these rows come from ``signoff sim signoff/echlo.toml model --corner C --out build/me/model_C`` (model with parameters from the schematic blocks); the ``vco`` figures from ``build/me/vco_C`` (schematic).

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At ss, 1.71 V and −40 °C the D1 retiming converters lost pulses; the divider gave no fb edge.
     - high
     - AC-coupled gain stage in C4 and C5; stronger set and reset stacks.
     - ``divider_slow_cold`` row; ``loop`` bench there, by hand.
   * - C2
     - At −40 °C with slow or fast transistors, ph0 can skip its second pulse after a release: a restart
       comes four VCO cycles late.
     - medium
     - None; the relock limit is at 125 °C.
     - Not covered; no row times it.
