# Echlo

Echlo is a fractional-N LC PLL that clocks a network-on-chip in SKY130. From a 100 MHz reference it tunes a
complementary LC oscillator over 2.535 to 2.665 GHz (N = 25.35 to 26.65) with a MASH 1-1-1 modulator, and
delivers the oscillator divided by two, 1.3 GHz, into 200 fF as the fabric clock. It runs from 1.8 V ± 5% over
−40 to 125 °C. Its divider is a phase-switching prescaler: a CML divide-by-4 makes four phases one VCO period
apart, a mux steps to the leading phase in the window where both phases are low to swallow one period, and a
TSPC program counter completes N = 4P − S. Every analog block is designed at transistor level on the open
SKY130 kit (`sky130A` under `$PDK_ROOT`); the logic is SystemVerilog.

```
 refclk ─┬─────────────► PFD ─up/dn─► CP ──► LPF ──vctrl──► VCO ◄── coil (pi model, Q = 10)
         │                ▲  └updn     ▲ icode        ▲ force   │  ▲ band[4:0], en
         │                │ fb         │ bleed        │         ├─► D1 ÷2 ─┬─► OUTBUF (sync, gate) ─► fabric_clk (200 fF)
         │                │            │              │         │          └─► D2 ÷2 ─ 4 phases ─► PHASE_MUX ─► PCOUNT ─┐
         │                └────────────┼──────────────┼────────────── fb, lorclk ◄──────────────────────────────────────┘
         └──► logic (not built yet): sequencer, band search, gain calibration, lock and loss-of-reference detection,
              standby, MASH 1-1-1 (built: rtl/mash111.sv), registers.   BIAS (beta multiplier, start-up) feeds every block.
```

## Results

Every row of the specification's limits (`signoff/echlo.limits.toml`), with the figure measured, the run that
made it and where it comes from. "Schematic" means transistors from the hand-written netlists with junction
areas and estimated wire loads; nothing is extracted from a layout yet. A row that is not met or not built is
on the open list, `signoff/pending`, which CI prints.

| row | limit | figure | run | from |
|---|---|---|---|---|
| range_low | ≤ 2.535 GHz | 2.323 GHz at tt, 2.228 slow, 2.420 fast (not yet a signoff bench) | `make vco-tuning CORNER=tt` (char_vco) | schematic |
| range_high | ≥ 2.665 GHz | 2.910 GHz at tt, 2.812 slow, 3.004 fast (not yet a signoff bench) | `make vco-tuning CORNER=tt` (char_vco) | schematic |
| band_overlap | ≥ 20% of a step | 380% at tt, 322% slow, 404% fast (not yet a signoff bench) | `make vco-tuning CORNER=tt` (char_vco) | schematic |
| bw_min | ≥ 0.7 MHz | not built yet | | model |
| bw_max | ≤ 1.4 MHz | not built yet | | model |
| phase_margin | ≥ 50° | not built yet | | model |
| jitter | ≤ 1.5 ps rms | not built yet | | model |
| jitter_stretch | ≤ 1.2 ps rms (stretch) | not built yet | | model |
| relock | ≤ 2 µs at 125 °C | not built yet | | model |
| spur | ≤ −45 dBc | not built yet | | schematic |
| divider | 0 wrong periods | 0 of 13 periods wrong at tt, slow and fast (N_inst 22 to 30, a new code every period) | `signoff sim signoff/echlo.toml div --corner tt` (and slow, fast) | schematic |
| gate_pulse | ≥ 40% of a period | not built yet (the buffer's own deck gives 51% at tt, slow and fast) | `signoff sim signoff/echlo.toml blk_outbuf --corner tt` | schematic |
| lock_tt | locked = 1 at tt | 1: settling run locked (corrected error within ±6.6 ps of its mean over the last 50 periods, vctrl drift −0.18 mV), ten transistor cycles counted right with 1.86 pC of correction of the right sign | `make lock` (split run, see below; `doc/plots/lock_tt.png`) | schematic and bench models |
| lock | locked = 1 at every corner | tt only; slow and fast wait for the corners work | `signoff run signoff/echlo.toml` | schematic and bench models |
| model_agreement | ≤ 20% | not built yet | | model and schematic |
| power | ≤ 90 mW at tt | 19.3 mW, the analog core only (the logic is not built yet) | `make lock` (ten transistor cycles) | schematic |
| logic_bench | 0 failures | not built yet | | logic |
| cal_fail | flagged | not built yet | | logic |
| lor | ≤ 4 reference periods | not built yet | | logic |
| reset_unknowns | 0 | not built yet | | logic |
| setup_slack | ≥ 0 ns | not built yet | | logic, stock flow |
| hold_slack | ≥ 0 ns | not built yet | | logic, stock flow |
| route_violations | 0 | not built yet | | logic, stock flow |

### How lock is judged

The whole transistor loop takes 7 to 11 hours of CPU a corner (`doc/runtime.md`), far over the 30
minutes that a corner may take in CI, so the loop bench (`benches/loop/run.py`) runs the specification's split
run at each corner:

1. **Fits.** The transistor oscillator, bias and divider run with vctrl held at three points near lock; the
   bench fits f(vctrl), finds the lock voltage and the oscillator gain, sets the pump code from that gain, and
   times the first feedback edge after the dividers' release. An AC run gives the oscillator's load on vctrl.
2. **Settling run.** The behavioural oscillator and dividers of `benches/models/vco_div_behav.sp`, fitted as
   above, with the transistor bias, PFD, pump and filter and the modulator co-simulated in Icarus, start
   30 mV off in vctrl with a 1 ns phase step and run for 3 µs. Lock is judged on the corrected phase error
   t_fb − t_ref − T_vco·Σ(y − frac): every error of the last 50 reference periods within ±20 ps of their
   mean, vctrl settled within 2 mV, and a first error at least 500 ps away (`benches/loop/measure.py`).
3. **Ten reference cycles on transistors alone**, started at the fitted lock voltage with fb 3 ns later than
   the bleed's 1.2 ns lag: every feedback period must count exactly N_int + y VCO cycles of the tank, and the
   net charge that the pump puts into the filter (C1, C2, C3 and the varactor load, read at the second and the
   last feedback edges) must be at least 0.6 pC of the sign that cancels the offset (`benches/loop/shortrun.py`).
   The supply power comes from this run.

`locked` is 1 only when all three hold. Each printed figure names its run (`settle_*`, `short_*`, `fit_*`).

## Tools

The project needs ngspice 45 with XSPICE and the Icarus co-simulation library, Icarus Verilog, Python 3.11 with
NumPy, SciPy, matplotlib and pytest, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command
installed on the machine (`signoff help`). `signoff run signoff/echlo.toml` judges every row against the
locked limits; only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the open list.

## Setting up and running

On a fresh machine with the tools above, from the repository's root:

    make lock     # the main job: the closed loop at tt, with its lock-transient plot in doc/plots/lock_tt.png
    make test     # the tests that CI runs: pytest, then `signoff run signoff/echlo.toml`, then the open list

Both install the Python packages they need first (`requirements.txt`). CI runs `.ci/run`, which does the same as
`make test` from a clean clone.

Other targets: `make blocks CORNER=tt` runs every block's own deck, `make vco-tuning CORNER=tt` the tuning
sweep, `make tables` the kit's gm/ID tables, `make whole-tt` the whole transistor loop at tt (hours).

## Layout of the repository

| folder | holds |
|---|---|
| `analog/` | one block a file, each a `.subckt` of the block's name; `analog/top/` the levels above (prescaler, divider, pll_core) |
| `benches/` | the loop bench (`loop/`), the div bench (`div/`), block decks (`blocks/`), bring-up decks (`bringup/`), bench models (`models/`), characterisation (`char/`) |
| `rtl/` | the MASH 1-1-1 modulator |
| `tests/` | pytest tests of the measurement scripts and the modulator; `cases/` and `fixtures/` for their inputs |
| `signoff/` | the configuration, the locked limits and the open list |
| `doc/` | the design review, interfaces, bring-up, run time, review coverage, failures, tables and plots |
