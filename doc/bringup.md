# Loop bring-up

We closed the loop first on behavioural blocks and then put the transistor blocks in one at a time: the pump,
filter and bias in step b, the phase-frequency detector in step c, and the LC oscillator with its coil in
step d, where only the divider is behavioural (`benches/models/div_behav.sp`, which counts the tank's own
cycles). Each step is a plain deck in `benches/bringup/`, registered as the bench `bringup_a` to `bringup_d`,
and every figure of the results table was printed by that deck at tt (1.8 V, 27 °C). Step e, the whole loop
on transistors, is the loop bench's `whole` mode (`make whole-tt`), which takes 7 to 11 hours
(`doc/runtime.md`) and has not been run to the end; the loop bench's split run stands in for it.

Every step runs the same case. N is 26.35 (N_int 26, frac 0.35), with the MASH 1-1-1 modulator in d_cosim
(`benches/loop/mash_cosim.sv`, compiled into the run folder by `benches/loop/cosim.py`). The reference is a
100 MHz pulse through two kit inverters. vctrl starts 30 mV above its locked 0.85 V, and the first fb edge comes
0.2 ns after the first reference edge, 1 ns ahead of the 1.2 ns lag that the one-sided bleed holds in lock.
After 3 us the deck writes the reference, fb, vctrl and supply current, and `benches/loop/measure.py` judges
lock on the corrected error with the modulator's log: every corrected error of the last 50 reference periods within ±20 ps
of their mean, vctrl settled within 2 mV, and a first error at least 500 ps from the settled one.

## Results at tt

| step | behavioural | transistors | locked | spread (ps) | fb behind ref (ps) | vctrl (V) | CPU (s) | time points |
|---|---|---|---|---|---|---|---|---|
| a | oscillator and dividers, PFD, pump, filter (ideal R and C) | none | 1 | 5.4 | 1224 | 0.8506 | 39 | 53,218 |
| b | oscillator and dividers, PFD | `cp`, `lpf`, `bias` | 1 | 6.1 | 1260 | 0.8507 | 869 | 75,508 |
| c | oscillator and dividers | `pfd`, `cp`, `lpf`, `bias` | 1 | 6.4 | 1385 | 0.8508 | 1603 | 105,536 |
| d | divider | `vco`, `coil`, `pfd`, `cp`, `lpf`, `bias` | 1 | 1.3 | 1346 | 0.9607 | 7798 | 480,335 |

Spread is the largest distance of a corrected error from the window's mean (error_spread_ps). In steps a to
c it is set by the slow tail of the C1-R1 zero, which still moves the error by a few ps over the last
0.5 us. Earlier runs of 4 us (with `chgtol=1e-16`) gave 2.1 ps in step a and 2.3 ps in step b. CPU is the
user time of the whole signoff command. "fb behind ref" is the mean PFD error (pfd_offset_ps), which the bleed
of 0.12 I_cp sets to 1.2 ns with an ideal pump. The transistor pump and bias move it to 1.26 ns, and the
transistor PFD adds 125 ps more. vctrl is its mean over the window.

Step d runs at a 7 ps maximum step (about 54 a VCO cycle) to follow the tank, so it takes about five times
the CPU of step c. Its oscillator starts at band 12 with vctrl 1.010 V and pump code 11, from scratch runs of
the oscillator at held vctrl (doc/failures/bringup-step-d-compatibility-mode.md); it locked at 0.961 V with the
tank at 2.635 GHz over the last 100 ns (`tank_ghz`) and 1.07 V peak across the tank, 17 mV below the 0.978 V that
the loop bench's fits find with the transistor divider on the tank. The model's input capacitance (27 fF a side)
stands for D1's load and was set at band 12 and tt, not fitted in this run.

The commands were:

    signoff sim signoff/echlo.toml bringup_a --corner tt --out build/signoff/bringup_a
    signoff sim signoff/echlo.toml bringup_b --corner tt --out build/signoff/bringup_b
    signoff sim signoff/echlo.toml bringup_c --corner tt --out build/signoff/bringup_c
    signoff sim signoff/echlo.toml bringup_d --corner tt --out build/signoff/bringup_d

For step d the user time was read with `/usr/bin/time -v` around that command (7,798 s, 2 h 11 min of wall
time).

Step c needs about 27 minutes of CPU time, at the edge of signoff's default limit of 30 minutes a bench, and the
registered command stopped it before the end of an earlier, longer version
(`doc/failures/bringup-step-c-time-out.md`). The figures above for step c come from the same deck under a copy of
`signoff/echlo.toml` that only adds `minutes = 90` to the benches bringup_b and bringup_c, run as
`signoff sim build/scratch/bringup.toml bringup_c --corner tt --out build/signoff/bringup_c`. That copy is not
part of the project. With `minutes = 60` on bringup_c in `signoff/echlo.toml` the registered command would serve.

### Step a log

    locked = 1
    error_spread_ps = 5.38561
    static_offset_ps = 1617.11
    step_ps = -1556.18
    vctrl_drift_mv = -0.214184
    pfd_offset_ps = 1224.26

### Step b log

    locked = 1
    error_spread_ps = 6.13141
    static_offset_ps = 1652.46
    step_ps = -1591.44
    vctrl_drift_mv = -0.311866
    pfd_offset_ps = 1259.67

### Step c log

    locked = 1
    error_spread_ps = 6.38723
    static_offset_ps = 1777.67
    step_ps = -1718.3
    vctrl_drift_mv = -0.346841
    pfd_offset_ps = 1384.88

### Step d log

    locked = 1
    error_spread_ps = 1.33974
    static_offset_ps = 1742.64
    step_ps = -1493.36
    vctrl_drift_mv = 0.0268379
    vctrl_v = 0.960739
    pfd_offset_ps = 1346.05
    tank_ghz = 2.63498

## Bench models

The models in `benches/models/` are bench models, never product. Besides these steps they serve the
specification's split run, in which a settling run with behavioural oscillator and dividers, fitted to their
benches at the corner, stands in for a whole-transistor corner that would take over 30 minutes.

### vco_div_behav: oscillator and dividers in one

Ports `vdd vss vctrl p0 p1 p2 s0 s1 fb`, where p = P − 1 and s = S are the counter's code inputs at CMOS levels
and fb is the feedback clock, a 1.2 ns pulse from a kit `inv_2` and `inv_4`. There is no waveform at the VCO
rate. The model integrates the excess phase, the integral of f(vctrl) − fnom, on a capacitor, with

    f(vctrl) = f0 + kvco (vctrl − vmid) + kcurv (vctrl − vmid)²
    phase(t) = fnom (t − tfirst + tlat) + excess(t)        in VCO cycles

and an fb edge follows by tlat each VCO edge at which the phase reaches the target count. The target is a
20-bit XSPICE register, which holds runs of up to 390 us. At each edge the ratio N_inst = 4P − S is latched from the code inputs as they stand just
before the modulator changes them, and after the fb pulse width it is added to the target. The count is never
reset, so the fraction of a cycle left at each edge carries into the next period. The codes that the modulator
produces at edge k therefore set the period from edge k + 1 to edge k + 2, as in the counter.

| parameter | default | meaning | fitted from |
|---|---|---|---|
| f0, kvco, kcurv | 2.635 GHz, 75 MHz/V, 0 | tuning curve of the chosen band about vmid | vco bench at the corner (quadratic fit about 0.85 V) |
| vmid | 0.85 V | centre of the fit | |
| fnom | 2.635 GHz | frequency taken out of the integral; keep it within a few MHz of the locked frequency | |
| tlat | 0.6 ns | VCO edge to fb edge of the transistor divider | div bench at the corner |
| tbuf | 80 ps | the model's own ramp-to-fb delay, taken off tlat; 80 ps at tt with the decks' settings | this model at the corner |
| tfirst | 10 ns | time of the first fb edge when f = fnom | the deck's start |
| tramp | 300 ps | ramp into the fb buffer | |
| tpulse | 1.2 ns | fb pulse width | |

Run on a scratch deck at tt with constant vctrl and N_inst drawn at random from 22 to 30 each period, 408 edges
over 4 us fell within ±5 fs of the closed-form edge times at the ramp's midpoint. With vctrl a 1 MHz sine of
±0.1 V about 0.85 V and kcurv of 20 MHz/V², the error was the same. The buffered fb edge scatters about its
ramp's own crossing by 0.8 ps rms at the decks' settings.

### vco_behav: oscillator with a tank-like output

Ports `vss p n vctrl`, for benches that run transistor dividers. The same phase integral drives a differential
sine with a common mode of 0.9 V and 0.5 V peak on each side, through 100 Ω a side (the tank's parallel
resistance at Q = 10, split over its two ends). On a scratch deck at tt with the sine of vctrl above, the zero
crossings of p − n over 10,540 cycles stayed within 6 fs of the closed-form phase.

### pfd_ideal and cp_ideal

`pfd_ideal` has the ports of `pfd` and a reset delay of 200 ps (treset). XSPICE flip-flops hold its state, but
each output rises with its own input's waveform, so its timing is that of the analog edge and not of the time
step at which an adc_bridge saw it. UP and DN fall together on the reset event. Its outputs leave through
300 Ω, and a deck that feeds the transistor pump puts kit inverters after them. `cp_ideal` (ports
`vdd vss up dn out`) sources icp in proportion to up over vdd, sinks it in proportion to dn, and sinks the bleed
(0.12 icp) all the time. Over nine cycles of step a the charge per cycle, plus the bleed's, equalled icp times
the fb-to-reference spacing within 0.3 ps.

## Simulator settings

Steps a to c use trap with a 200 ps maximum step (50 a reference cycle) and `chgtol=1e-15`; step d uses the
same with a 7 ps maximum step for the tank. With the default
chgtol the truncation-error control never shortens the step for a node of a few fF, and switching inverters
were solved at the maximum step (`doc/failures/bringup-edge-time-step.md`). The lower chgtol puts the steps at
the edges. `chgtol=1e-16` brought step a's spread at 4 us from 3.2 ps to 2.0 ps, but with 44% more time points
(75% more in step c), so the decks keep 1e-15.

## Open items

- `vco_div_behav`'s defaults are the plan's figures; the loop bench fits f0, kvco and kcurv and the first fb edge
  at its corner from the transistor oscillator and divider before the settling run uses the model, but tlat and
  `div_behav`'s input capacitance are not fitted per corner yet.
- The model checks above ran on scratch decks and are not registered benches.
- Only tt was run.
