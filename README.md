# Echlo

Echlo is a fractional-N LC PLL that clocks a network-on-chip in SKY130. From a 100 MHz reference it tunes a
complementary LC oscillator over 2.535 to 2.665 GHz (N = 25.35 to 26.65) with a MASH 1-1-1 modulator, and
delivers the oscillator divided by two, 1.3 GHz, into 200 fF as the fabric clock. It runs from 1.8 V ± 5% over
−40 to 125 °C. Its divider is a phase-switching prescaler: a CML divide-by-4 makes four phases one VCO period
apart, a mux steps to the leading phase in the window where both phases are low to swallow one period, and a
TSPC program counter completes N = 4P − S. A band search picks one of 32 capacitor bands and a gain calibration
sets the pump current for the measured oscillator gain, so the loop's bandwidth holds over process and
temperature. Every analog block is designed at transistor level on the open SKY130 kit (`sky130A` under
`$PDK_ROOT`); the logic is SystemVerilog.

```
 refclk ─┬─────────────► PFD ─up/dn─► CP ──► LPF ──vctrl──► VCO ◄── coil (pi model, Q = 10)
         │                ▲  └updn     ▲ icode        ▲ force   │  ▲ band[4:0], en
         │                │ fb         │ bleed        │         ├─► D1 ÷2 ─┬─► OUTBUF (sync, gate) ─► fabric_clk (200 fF)
         │                │            │              │         │          └─► D2 ÷2 ─ 4 phases ─► PHASE_MUX ─► PCOUNT ─┐
         │                └────────────┼──────────────┼────────────────────────────── fb, cntclk ◄──────────────────────┘
         │                             │              │
         └──► logic (rtl/echlo_logic.sv): regs (APB3), seq, band_search with gain calibration, lock_detect,
              lor_detect on wdclk from LOR_OSC, feedback control with the MASH 1-1-1 modulator, standby and wake.
              BIAS (beta multiplier, start-up, tap reference) feeds every block.
```

## Results

Every row of the specification's limits (`signoff/echlo.limits.toml`), with the figure measured, the run that
made it and where it comes from. "Schematic" means transistors from the hand-written netlists with junction
areas and estimated wire loads. The prescaler is drawn and extracted (`doc/layout.md`), but these benches still
simulate its schematic. "Model" means the phase-domain model of
`model/` with parameters measured on the schematic blocks at the same corner; its jitter is an estimate from
simulated sensitivities and device noise. A row that is not met or not built is on the open list,
`signoff/pending`, which CI prints. Runs named `build/me/...`, `build/h9/...`, `build/h10/...` or `build/cold/...` are `signoff sim signoff/echlo.toml BENCH
--corner C --out build/me/...`; figures are given as tt / slow / fast.

| row | limit | figure (tt / slow / fast) | run | from |
|---|---|---|---|---|
| range_low | ≤ 2.535 GHz | 2.378 / 2.285 / 2.477 GHz | `build/me/vco_C` | schematic |
| range_high | ≥ 2.665 GHz | 2.923 / 2.818 / 3.018 GHz | `build/me/vco_C` | schematic |
| band_overlap | ≥ 20% of a step | 824 / 634 / 906% | `build/me/vco_C` | schematic |
| bw_min | ≥ 0.7 MHz | 0.904 / 0.876 / 0.887 MHz, the least over every band in use at the lock points of W and ±D, with the logic's code at each | `build/me/model_tt`, `model_slow`, `model_fast` | model, from the measured tuning of the schematic |
| bw_max | ≤ 1.4 MHz | 1.122 / 1.142 / 1.193 MHz | as above | model, from the measured tuning of the schematic |
| phase_margin | ≥ 50° | 57.5 / 55.8 / 57.0° | as above | model |
| jitter | ≤ 1.5 ps rms | 0.985 / 1.043 / 0.938 ps, every source counted (pump 0.73 / 0.80 / 0.71, output buffer 0.45 / 0.48 / 0.19, modulator 0.30 / 0.22 / 0.40, oscillator slow 0.22 / 0.17 / 0.27 ps) | as above | model (estimate from simulated sensitivities and device noise) |
| jitter_stretch | ≤ 1.2 ps rms (stretch) | 0.985 / 1.043 / 0.938 ps | as above | model (estimate) |
| relock | ≤ 2 µs at 125 °C | 0.531 / 1.171 / 1.701 µs, the worst of gain ×1 and ×0.75 after 100 µs of standby, with the restart error taken as +248 / +331 / −271 ps (the worst release phase, widened by the phase step) | CI's `signoff run signoff/echlo.toml` on a clean clone of commit b392b10: `build/signoff/echlo/spec/relock/tt_temp_125`, `slow_temp_125`, `fast_temp_125` | model, with leakage and restart error from the schematic |
| spur | ≤ −45 dBc | −70.5 dBc at tt, the worst of 10 mismatch samples (the row runs at tt) | `build/pump/pump2_tt` | schematic |
| spur_corners | ≤ −45 dBc | −71.5 / −74.4 / −68.2 dBc, nominal devices | `pump` bench at each corner (`build/pump/pump2_C` on the same pump circuit) | schematic |
| divider | 0 wrong periods | 0 / 0 / 0 of 11 periods (moduli 22 to 30, a new code every period) | `build/cold/div_tt`, `div_slow`, `div_fast` | schematic |
| divider_slow_cold | 0 wrong periods at ss, 1.71 V, −40 °C | 0 of 11 periods; the mux's deselect slack is 0.062 T there, against 0.175 T at slow | `build/cold/div_cold` (`--corner slow --at temp=-40`) | schematic |
| gate_pulse | ≥ 40% of a period | 47.9 / 48.0 / 48.5% | `build/me/gate_tt`, `gate_slow`, `gate_fast` | schematic |
| lock_tt | locked = 1 at tt | 1: settling run locked (spread 6.5 ps, trend −1.3 ps); ten transistor cycles count every period right and correct the +100 ps and −200 ps steps with the right sign (−17.1 fC for −29.8 asked, +71.0 for +44.7), starting 1.2 mV and −1.7 ps from the settled state | `build/cold/loop_tt` | schematic and bench models (split run) |
| lock | locked = 1 at every corner | 1 / 1 / 1: settling trends −1.3 / −3.2 / −1.8 ps; ten cycles with no count error and both corrections right at every corner, start gaps 1.2 / −1.3 / 1.2 mV and −1.7 / +1.0 / −3.4 ps; at ss, 1.71 V and −40 °C also 1 (trend −0.2 ps, no count error, start gaps 0.2 mV and −0.8 ps, `build/cold/loop_cold`) | `build/cold/loop_tt`, `loop_slow`, `loop_fast` | schematic and bench models (split run) |
| model_agreement | ≤ 20% | 3.0 / 7.3 / 3.2% | as above | model and schematic |
| power | ≤ 90 mW at tt | 20.6 mW, the analog core in lock (lor_osc included; 18.5 mW at slow and 24.2 mW at fast); the logic's power is not in it until the logic has been through the flow | `build/cold/loop_tt` (ten transistor cycles) | schematic |
| logic_bench | 0 failures | 0 | `build/me/logic` | logic |
| cal_fail | flagged | 1 | `logic` bench | logic |
| lor | ≤ 4 reference periods | 3.18 (stuck high in lock, at the ring's slowest corner) | `build/me/logic` | logic |
| reset_unknowns | 0 | 0 | `logic` bench | logic |
| setup_slack | ≥ 0 ns | not built yet (open) | | logic, stock flow |
| hold_slack | ≥ 0 ns | not built yet (open) | | logic, stock flow |
| route_violations | 0 | not built yet (open) | | logic, stock flow |

The divider's retiming converters became AC-coupled (`cml2cmos_ac`) after the gate, model and spur runs named
in the table, which used the follower converters; the div and loop rows are from runs on the present circuits,
and CI's run gives every row again. The gate bench at tt gave 47.8% (`build/me/gate_tt`) after the oscillator's
taps, its tail filter and the pump at 3.55 µA × (17 + icode) went in; slow and fast of that row are from earlier
runs still. The `vco` and `logic` figures are from the runs recorded in `doc/failures/vco-drift-and-pushing.md`
and `doc/logic.md`. CPU time of every bench is in `doc/runtime.md`.

The drawn prescaler has its own configuration, `signoff/prescaler.toml`, judged on its extracted layout:

| row | limit | figure (tt / slow / fast) | run | from |
|---|---|---|---|---|
| prescaler_count | 0 periods counted wrong | no figure at any corner, missed and open: the retiming converters run and the counter releases (not at slow above the oscillator's range), but the mux output turns back inside its middle band at tt and slow and the phases stop at fast (`doc/layout.md`) | `signoff run signoff/prescaler.toml --out build/cold/prescaler` | extracted |
| prescaler_count, on the schematic | as above | 0 / 1 / 2, each the first period after the release; every later period right | `build/cold/prescaler_C_schematic` (`--schematic`) | schematic, without inner wire loads |

Its layout has no DRC error in Magic or KLayout and matches its schematic in netgen; it covers 34,875 um² with
2,529 fF of wiring (`doc/layout.md`).

The loop figures are from the runs `build/cold/loop_C` (`signoff sim signoff/echlo.toml loop --corner C`), made
after the bench began to read the catch from the release flip-flops (`doc/failures/loop-catch-setup.md`).

### How lock is judged

The whole transistor loop takes hours of CPU a corner (`doc/runtime.md`), so the loop bench
(`benches/loop/run.py`) runs the specification's split run at each corner:

1. **Choices and fits.** The bench chooses the band and the pump code by the same rules as the logic's band
   search and gain calibration (`benches/logic/rules.py`, which reads `rtl/echlo_pkg.sv`), from counts of the
   transistor oscillator and D1 at vmid and at the pump's own force levels. It then fits f(vctrl) over five
   points about the lock voltage, times the dividers' release, the first feedback edge and the reference's buffer
   on the whole analog core with the pump off and vctrl held at the lock voltage, and measures the
   varactor load, the filter, the pump's currents and its transfer around the bleed's lag, all at the corner.
   Every oscillator level is its own transient from its own operating point, with the filter on vctrl as in
   the loop.
2. **Settling run.** The fitted behavioural oscillator and dividers of `benches/models/vco_div_behav.sp`, with
   the transistor bias, PFD, pump and filter and the modulator co-simulated in Icarus, start 30 mV under the
   lock voltage with fb 1 to 3.5 ns behind its lag (the step that the model, with this run's parameters,
   finds leaves the filter's slow mode at rest), and run for 2.6 µs. Lock is judged on the corrected phase error
   t_fb − t_ref − T_vco·Σ(y − frac): every error of the last 50 reference periods within ±20 ps of their mean,
   the first and last 10-period means within 5 ps of each other, vctrl settled within 2 mV, and a first error
   at least 500 ps away (`benches/loop/measure.py`). The model, with the parameters measured in the same run,
   gives the same step response; `step_error_pct` compares the two.
3. **Ten reference cycles on transistors alone**, started from the settling run's final filter state and
   phase offset (vctrl lowered by the step that the tank's start puts on it, measured by a 4 ns run of the
   same deck): the reference steps by +100 ps at the second cycle and by −200 ps at the sixth. Every feedback period must count exactly N_int + y VCO cycles of the tank, and the net charge
   that the pump puts into the filter after each step must have the sign that cancels it and at least half the
   size that the step alone asks (`benches/loop/shortrun.py`). The run must start within 2 mV and 20 ps of the settled vctrl and lag. The
   supply power comes from this run.

`locked` is 1 only when all three hold. Each printed figure names its run (`fit_*`, `settle_*`, `short_*`).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog and Verilator,
Python 3.11 with NumPy, SciPy, matplotlib, pytest, cocotb and gdstk (the layout), KLayout's Python module
for the layout plot, the SKY130 kit under `$PDK_ROOT`, and `signoff`,
the sign-off command installed on the machine (`signoff help`), which runs Magic, netgen and KLayout for the
layout's checks. `signoff run signoff/echlo.toml` judges every
row against the locked limits; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the open list, and the project is not signed off.

## Setting up and running

On a fresh machine with the tools above, from the repository's root:

    make lock     # the main job: the closed loop at tt, with its lock-transient plot in doc/plots/lock_tt.png
    make test     # the tests that CI runs: pytest, then `signoff run` on every configuration, then the open list

Both install the Python packages they need first (`requirements.txt`). CI runs `.ci/run`, which installs what
is missing and runs `make test` from a clean clone.

Other targets: `make layout` draws the prescaler into `build/layout/`, `make layout-plot` redraws its plot,
`make blocks CORNER=tt` runs every block's own deck, `make vco-tuning CORNER=tt` the vco bench
with its tuning table and plot, `make model-plot CORNER=tt` the model bench with its phase-noise plot, `make
tables` the kit's gm/ID tables, and `make whole-tt` the whole transistor loop at tt (hours).

## Layout of the repository

| folder | holds |
|---|---|
| `analog/` | one block a file, each a `.subckt` of the block's name; `analog/top/` the levels above (prescaler, divider, pll_core) |
| `layout/` | the prescaler's layout script (gdstk) and the plot script |
| `rtl/` | the logic: registers, sequencer, band search and gain calibration, lock and loss-of-reference detectors, feedback control and the MASH 1-1-1 modulator |
| `model/` | the phase-domain model (NumPy and SciPy) |
| `benches/` | one folder a bench of `signoff/echlo.toml` (loop, div, vco, pump, gate, model, relock, logic), block decks (`blocks/`), bring-up decks (`bringup/`), bench models (`models/`), characterisation (`char/`) |
| `tests/` | pytest tests of the measurement scripts, the model and the logic; planted faults in `faults/`; `cases/` and `fixtures/` for their inputs |
| `signoff/` | the configurations, the locked limits and the open list |
| `doc/` | the design review, interfaces, logic, model, bring-up, run time, failures, tables and plots |
