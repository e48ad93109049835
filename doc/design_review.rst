Design review
=============

The plan was reviewed twice before and during the first loop's design. Reviewers who had no part in the plan
got only the requirements and the plan, and worked concrete cases through it by hand. Each finding below gives
the failing case, its severity, the fix in the plan (or the reason for none) and the test or run that covers it.
The coverage of each first-round finding in the project is tracked in ``doc/review.md``.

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
       bandwidth means the closed-loop −3 dB bandwidth.
     - ``lpf`` deck (AC against the formula); model rows not built yet
   * - R2
     - Untrimmed loop gain spreads ×0.7 to ×1.35; short counts measure K_vco only to ±25–60%.
     - high
     - Gain calibration after every band choice, 2048-T_ref counts, 5-bit pump code with steps under 6%.
     - pump code in ``cp`` (80 to 204 µA, 5% steps); logic not built yet
   * - R3
     - Wake restart error of nanoseconds from free-running dividers, a discarded modulator residue and an enable race.
     - high
     - Dividers held and released together, first count preset, park on a small residue, PFD enabled on the
       reference falling edge.
     - reset in ``cml_div2`` and preset in ``pcount``; relock bench not built yet
   * - R4
     - Phase error undefined in fractional mode: the PFD always sees the modulator's ±0.8 ns.
     - medium
     - Judge the corrected error t_fb − t_ref − T_vco·Σ(y − frac).
     - ``tests/test_measure.py`` (known step with a modulator pattern)
   * - R5
     - No headroom for the tank's temperature drift after search.
     - high
     - 5-bit bank, varactor span of at least 80 MHz a band.
     - ``vco`` block deck and tuning sweep; drift run not built yet
   * - R6
     - MIM corners move the range by ±5%, so slow misses the top and fast the bottom.
     - high
     - Cover 2.36 to 2.87 GHz at tt.
     - tuning sweep at tt, slow and fast
   * - R7
     - A dead loop preset close to lock still "locks" in a short bench.
     - high
     - Start 30 mV off with a 1 ns step; lock judged on the corrected error with vctrl settled.
     - ``tests/test_measure.py`` (dead loop and wrong sign give locked = 0)
   * - R8
     - The whole transistor loop may take over 30 minutes a corner.
     - medium
     - Time it at tt first; use the split run where it is too slow.
     - ``doc/runtime.md``
   * - R9
     - A live S changing mid-count gives a wrong modulus.
     - high
     - P and S latched at load; logic constrained to the load edge.
     - ``pcount`` deck (every period counted, codes changing every period)
   * - R10
     - The loss-of-reference detector aliases and is blind while fb stops.
     - high
     - lor_detect on f_vco/8 with a 2-flop synchroniser, six quiet samples.
     - ``lorclk`` in ``pcount``; logic not built yet
   * - R11
     - Exact count equality makes the lock detector flap.
     - medium
     - Slips seen in the reference domain from sampled UP or DN.
     - ``updn`` in ``pfd``; logic not built yet
   * - R12
     - Jitter budget short: modulator folding through pump mismatch, unbudgeted phase spacing error.
     - high
     - New filter, one-sided bleed of 0.12·I_cp, counter output retimed on a D1 edge.
     - bleed in ``cp``, retiming in ``pcount``; model not built yet
   * - R13
     - Kit flip-flops cannot switch the phase mux within one VCO period.
     - high
     - TSPC select flops on the current phase's falling edge, switching while both phases are low.
     - ``phase_mux`` deck (window slack)
   * - R14
     - Kit flip-flops cannot synchronise the output gate at 1.33 GHz.
     - high
     - TSPC synchroniser in the f_vco/4 domain and a latch gate at the fabric rate.
     - ``outbuf`` deck (enable swept over a period)
   * - R15
     - Per-bit synchronisers can load a torn N for one fb cycle.
     - medium
     - Hold register and toggle handshake, N applied on an fb edge.
     - logic not built yet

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
       first accumulator holds 0.5 leaves it there (frac = 0), so the residue stays at ±0.5 or ±1.5 T_vco and the
       oscillator never parks; with dither the wait is at least 3.9 ms. N = 25.5 with the accumulator at 0.25 fails
       the same way.
     - high
     - The park wait is bounded (16 fb cycles), then the loop parks anyway; on wake the first count is corrected by
       the held residue rounded to whole VCO cycles, and the remaining half cycle is budgeted in relock.
     - not built yet (standby); on the open list
   * - S2
     - Retiming the counter output on one D1 edge gives only even spacings: N_inst = 25 comes out as 24, 26, 24, 26,
       an unshaped error of about 190 ps rms. A bench that totals cycles over a sequence passes.
     - high
     - Retime on the D1 edge whose parity matches the phase selected when the pulse was launched (rising edge for
       ph0 and ph2, falling for ph1 and ph3); every fb period is checked on its own.
     - fixed: ``pcount`` tracks the parity itself and retimes on the matching D1 edge; the div bench
       (``benches/div/div.sp``) counts every feedback period on its own, 0 wrong of 13 at tt, slow and fast
   * - S3
     - lorclk is a divided D2 phase, so it stops while the wake hold resets the dividers; with the reference gone
       at wake the IP waits in the hold forever with the VCO on and lor low.
     - high
     - lor_detect is clocked from a divider that the wake hold does not reset and that starts with the VCO; a
       reference missing at wake joins the lor cases, with lorclk modelled through the hold.
     - not built yet (wake and lor_detect); on the open list
   * - S4
     - A loss of reference during band search is resumed as a wake, reusing an unfinished band code, and the loop
       never locks; cal_fail is not raised.
     - high
     - A calibration-valid flag, cleared when search or gain calibration starts and set when it completes; on the
       reference's return the search restarts unless the flag is set.
     - not built yet (seq); on the open list
   * - S5
     - The restart preset k is chosen per corner, but a chip has one k; one step of k is four VCO cycles (1.54 ns)
       against a 0.3 ns restart budget, and a k one off takes about 2.6 µs to relock.
     - high
     - The first count is set in single VCO cycles, using S as well as P, either learned on chip while locked or
       fixed once; relock runs at every corner with that same mechanism.
     - not built yet (wake and relock); on the open list
   * - S6
     - An N write inside the band is not searched again: from vctrl 0.85 V at −40 °C, N = 26.00 to 26.35 takes
       vctrl to 1.32 V, leaving 6 MHz, and warming to 125 °C then rails vctrl and loses lock.
     - medium
     - Search again whenever the new N moves the target by more than about one band step from the frequency at
       which the band was last searched.
     - not built yet (seq); on the open list
