# Review coverage

Each finding of the first design review of the plan (R1 to R15, recorded with its failing case and fix in
`doc/design_review.rst`) is listed here with the test or run in the project that covers it now. "Not covered
yet" names the part of the work that will cover it; those parts are on the open list in `signoff/pending`.

| id | finding | covered by | status |
|---|---|---|---|
| R1 | filter poles interact | `analog/lpf.sp` holds the revised values; the `lpf` block deck compares the filter's impedance and transfer in ngspice AC with the hand formula at 0.1, 1 and 10 MHz (ratios 0.991 to 1.000 at tt) | built; the model's known-answer test of the first plan's values is not covered yet (model) |
| R2 | gain spread, trim too coarse | `analog/cp.sp` has the 5-bit pump code, 80 to 204 µA in steps of at most 5% at tt; the loop bench sets the code from the oscillator gain it measures at the corner | built into the pump; gain calibration is not covered yet (logic) |
| R3 | wake restart error | `rst` in `cml_div2` holds a defined state, `pcount` has the preset first count, and the loop bench releases both together; relock and the parked residue are not covered yet (standby, relock bench) | built into the blocks; not covered yet by a run |
| R4 | phase error undefined in fractional mode | `tests/test_measure.py`: a synthetic record with a known step and a bit-true MASH pattern gives the corrected error within 1 ps at each edge; flipping the correction's sign or shifting its latency by one period fails | covered |
| R5 | no headroom for drift | `analog/vco.sp` has the 5-bit bank and segmented varactors; the tuning sweep (`make vco-tuning`) prints each band's span; the drift run over temperature is not covered yet (corners) | built; drift not covered yet |
| R6 | range lost to MIM corners | tuning sweep at tt (`doc/tables/vco_tuning_tt.csv`); the range rows at slow and fast wait for the vco bench | partly covered |
| R7 | loop bench can pass a dead loop | `tests/test_measure.py`: dead-loop, wrong-sign and no-step records give locked = 0; the loop bench starts 30 mV off with a 1 ns step and judges the corrected error | covered |
| R8 | transistor loop may exceed 30 minutes | `doc/runtime.md`: the whole transistor loop at tt took 740 s of CPU for 0.1 µs (about 7 hours for the 3.5 µs a corner needs), so the loop bench runs the split run (fits, settling run with the bench models, ten transistor cycles) | covered |
| R9 | P and S hand-off untimed | `pcount` latches P and S at load; the div bench (`benches/div/div.sp`: transistor oscillator, prescaler and counter, codes from an Icarus pattern clocked by fb with the modulator's flip-flop delay) counts every feedback period on its own for N_inst 22 to 30, with 22↔30 and 23↔29: ratio_errors 0 over 13 periods at tt, slow and fast (`signoff sim signoff/echlo.toml div --corner C --out build/signoff/div_C`; window slack 0.45, 0.48 and 0.32 T) | covered |
| R10 | loss-of-reference detector aliases | `pcount` gives lorclk = f_vco/8; the detector is not covered yet (logic) | not covered yet |
| R11 | lock detector flaps | `pfd` gives updn; the detector is not covered yet (logic) | not covered yet |
| R12 | jitter budget short | one-sided bleed of 0.12·I_cp in `cp`; counter output retimed on the D1 edge of matching parity in `pcount`; the model's folding test is not covered yet (model) | built into the blocks |
| R13 | phase-mux select too slow | TSPC select flops in `phase_mux`, switching while both phases are low, the select logic inside each flop's input stage; the block decks, driven with the chain's phase timing, print the window slack and the clear's setup (blk_phase_mux: 0.454 T and 201 ps at tt, 0.476 T and 146 ps at slow, 0.344 T and 237 ps at fast), and the div bench prints the window slack of the real chain | covered |
| R14 | output gate cannot synchronise | `outbuf` synchronises gate_en in TSPC flops on ph0 and gates through a latch; its block deck sweeps the enable over a period (shortest pulse 51% of a period at tt, slow and fast) | covered at block level; the gate bench is open |
| R15 | N write tears | not covered yet (logic: regs) | not covered yet |
