# Phase-domain model

The model (`model/`, NumPy and SciPy) gives the loop's bandwidth, phase margin and integrated jitter at each
corner, and simulates the loop period by period for relock, the phase step and the logic bench. Every parameter
comes from block simulations made by the `model` bench (`benches/model/run.py`) at the same corner; nothing is
carried over from another corner or typed in from a table. Figures below are from the model unless they say
otherwise, and the blocks behind them are schematics (nothing is extracted yet).

## Loop gain

The pump puts I_cp into vcp for each cycle of phase error at the PFD, the filter turns that current into vctrl
and the oscillator integrates vctrl into phase, so the open-loop gain is

    G(s) = I_cp/(2π) · Z(s) · K_vco/(N s),    K_vco in rad/s/V (2π times the MHz/V that the benches print)

where Z(s) = vctrl / I_pump is the whole network:

    Z(s) = H(s) / Y(s),   Y(s) = s C2 + s C1/(1 + s R1 C1) + s C3'/(1 + s R3 C3'),   H(s) = 1/(1 + s R3 C3')

and C3' is C3 plus the oscillator's load on vctrl (`model/network.py`, `model/loop.py`). The varactor load
matters: it is 1.3 to 2.9 pF on these schematics over the lock points and corners, not the 0.6 pF the loop
design assumed, and it alone takes five to eight degrees off the margin of the loop design (60.3° at 0.6 pF,
53.3° at 2.16 pF, with the design's I_cp and K_vco).

| figure | definition |
|---|---|
| bandwidth | closed-loop −3 dB frequency: where \|G/(1 + G)\| falls through 1/√2 above its peak |
| phase margin | 180° + arg G at the frequency where \|G\| = 1 |
| integrated jitter | sqrt(∫ S_φ df from 10 kHz to 50 MHz) / (2π f_vco), with S_φ the one-sided phase noise at the oscillator; the fabric clock at f_vco/2 carries the same time jitter |

### Lock points

The bench finds the bands in use with the logic's own band search (`benches/logic/rules.py`, read from
`rtl/echlo_pkg.sv`): every N from 25.35 to 26.65, 1 MHz apart, searched on counts taken from the measured
tuning. Each band in use gets its pump code from the logic's gain calibration, two counts at vmid ± 0.2 V.
A band is then evaluated at nine lock points, its own f(vmid) ± (W + D), with W = 15 MHz the logic's
re-search distance and D = 25 MHz the drift allowance. At each lock point the model takes K_vco from the
band's tuning, I_cp from the transistor pump at that code and voltage, N from the frequency and C3' from the
varactor load at that vctrl. A lock point whose vctrl falls outside 0.3 to 1.4 V is reported
(`lock_points_outside`) and left out of the bandwidth and margin.

## Noise

Each source's spectrum is carried to the oscillator through its own transfer. H = G/(1 + G) and
E = 1/(1 + G).

| source | spectrum | transfer to S_φ |
|---|---|---|
| oscillator | free-running S_φ from its impulse sensitivity and device noise (below) | \|E\|² |
| pump and bias | current noise at vcp, from `.noise` of the pump with the bias block in three states, averaged over the cycle | (2πN/I_cp)² \|H\|² |
| filter resistors | voltage noise at vctrl from `.noise` of `analog/lpf.sp`, pump port open | (K_vco/f)² \|E\|² (K_vco in Hz/V) |
| modulator | bit-true MASH through the time-domain loop and its piecewise-linear pump | the run's own closed loop |
| reference | −140 dBc/Hz at 10 kHz, 20 dB a decade down to a −155 dBc/Hz floor | N² \|H\|² |
| supply | 100 nV/√Hz white on vdd through the measured pushing | (K_push/f)² \|E\|² |

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter and phase
noise here are estimates from simulated sensitivities and device noise. Every log line of the bench that gives
them says so.

**Oscillator.** One transient of the centre band at vmid carries 20 charge kicks of 40 fC from n into p, three
cycles apart and stepping through the cycle. The zero crossings of v(p) − v(n) are fitted by one period, a slow
drift and a phase step at each kick, leaving out the crossings within 1.2 periods after a kick while the
amplitude recovers; the steps give h(θ), the phase shift per coulomb. The tank is then held by sources at the
voltages of every other kick phase of one unkicked cycle (ten points, spread round the cycle to the other
ten), and `.noise` gives the short-circuit differential noise current at each:
with the coil, at the carrier (where the coil's series loss shows as its parallel equivalent), and without
it, from 10 kHz to 1 GHz for the flicker above each point's white level. Then

    S_φ,free(f) = [ mean_θ(h² S_white) + mean_θ(h √S_flicker(f))² ] / (2πf)²

The white part folds from around every harmonic, so it adds in power over the cycle; the flicker reaches the
phase only through the mean of h and is taken as one coherent source. Common-mode kicks are not modelled.

**Pump.** The pump's output noise is taken with the bleed alone, with UP steered out, and with UP and DN out.
A source that is out for a fraction d of the reference period adds d of its white noise and d² of its slow
noise. In lock DN is out for the PFD's reset delay and UP for that plus the bleed's lag.

**Modulator.** The bit-true MASH (`model/mash.py`, equal to `rtl/mash111.sv` cycle by cycle) drives the
time-domain loop at the centre band's lock point with the measured pump currents, bleed and reset delay. The
corrected fb error e_k = t_fb − t_ref − T_vco Σ(N_j − N) gives S_φ = (2π f_vco)² S_e. The run settles for 1500
periods and then records 4096 (doc/failures/model-modulator-start.md). Below its second Welch bin (about
200 kHz) the spectrum is continued as 1/f², the random walk of the unshaped LSB dither. For the other lock points the divider-side
spectrum is taken from this run and sent through each point's N²|H|². The pump's mismatch and the bleed fold
the modulator's noise only where the pump leaves its UP-only region; tests/test_model_noise.py shows no folding
with the bleed at 2% mismatch and about 0.28 ps of folding without it.

## Parameters and where they come from

Every figure is measured by the `model` bench at its corner, in the order below. The decks are written by
`benches/model/decks.py` into the run's folder.

| parameter | run |
|---|---|
| C1, R1, C2, R3, C3 | AC run of `lpf` with 1 A into vcp, fitted to Z at vcp and vctrl/vcp (10 kHz to 1 GHz) |
| filter resistor noise | `.noise` of the same deck at vctrl |
| vmid | operating point of `cp` with force off |
| reset delay | `pfd` with fb 1.2 ns behind the reference, loaded by the pump's switches: the DN pulse width |
| tuning | transients of `bias`, `vco`, `coil` and D1 (`cml_div2`, outputs on fixed loads), vctrl on a source, 8 cycles timed after 2.5 ns: two probe bands at vmid, then the lowest and highest band in use at 0.3 V, vmid and 1.4 V and the centre band at vmid |
| tuning of the other bands in use | 1/f² = L·C of the tank: 1/f²(vmid) interpolated in band code between measured bands, the varactors' part interpolated between the two bands measured across the range, then a quadratic a band (`model.vco.Tuning`) |
| pushing | the centre band at vmid with vdd 50 mV higher |
| varactor load | AC run of the oscillator at rest (the lowest band in use) at 0.3 V, vmid and 1.4 V: Im(I)/ω on vctrl |
| I_up, I_dn, bleed | DC runs of `cp` with `bias`: the lowest, centre and highest codes in use at vmid with UP off and on, codes between them interpolated straight (the pump's unit segments keep I_up linear in the code within 0.001% on the schematic); the centre code also at the range's ends, and with DN on at vmid |
| pump noise | `.noise` of `cp` with `bias`, output on a source at the centre band's lock point, three states |
| h(θ), oscillator noise | the kick transient and the held-tank `.noise` runs above |

The bench measures whatever the netlists are when it runs.

## Time-domain loop

`model/timedomain.py` steps the loop one reference period at a time. Between pump events the current into
vcp is constant, so the filter's state moves exactly by its network's exponential (in its eigenbasis, with the
integrator's mode kept exact). The oscillator's cycles are counted by Gauss-Legendre quadrature of f(vctrl)
over the exactly known vctrl, and the fb edge comes when N_inst cycles have passed, found by Newton's method.
The PFD is tristate with the reset delay; the pump gives I_up, −I_dn and the one-sided bleed, so in lock fb
lags the reference by (I_bleed T + I_dn t_rst)/I_up − t_rst, about 0.12 T.

```python
from model.network import Filter
from model.timedomain import Loop
from model.vco import Tuning

tuning = Tuning.from_table("doc/tables/vco_tuning_tt.csv")
loop = Loop(Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, c_var=2.2e-12), vctrl=0.85, reset_delay=480e-12)
step = loop.step(tuning=tuning, band=12, n_inst=26, i_cp=127e-6)
step.fb, step.up, step.dn, step.vctrl, step.updn, step.cycles
```

Step k covers the reference's falling edge before reference edge k to the one after it, and its inputs (pump
enable and currents, force, vmid, the band's tuning as a `Tuning` or a callable, and N_inst as a number or a
callable called at each fb edge) apply from the start of that window. It returns the fb edge against the
reference edge (positive when fb lags), every fb edge in the window, the UP and DN widths, vctrl and the
detector's updn at the window's end, the oscillator cycles counted and the net charge. `release(delay)` and
`park()` restart and stop the divider, `shift_reference(delay)` moves the reference, and `leakage` draws a
constant current from vcp. The relock bench and the logic bench's plant use it directly.

`model/phasestep.py` gives the closed-loop bench its comparison: `phase_step_response(filter, tuning, i_cp,
vctrl_offset=0.030, phase_step=1e-9, ...)` starts every filter node 30 mV above the lock voltage with fb 1 ns
ahead of its locked place, runs the bit-true modulator (or a logged pattern of counts) and returns the
corrected error e_k = t_fb − t_ref − T_vco Σ_{j<k}(N_j − N) at each reference period.

## Results

From `signoff sim signoff/echlo.toml model --corner C --out build/me/model_C` (model, on schematic blocks, with
R3 at 8 kΩ; the slow run is `build/me/model_slow2`). CPU is the bench's own count of its ngspice runs and of the
model, with other runs sharing the machine.

| corner | bands in use | bandwidth (MHz) | phase margin (°) | jitter (ps rms, estimate) | CPU (s) |
|---|---|---|---|---|---|
| tt | 8 to 18 | 0.772 to 1.235 | 56.6 | 0.826 | 103 + 5 |
| slow | 2 to 11 | 0.915 to 1.023 | 55.4 | 0.789 | 78 + 5 |
| fast | 14 to 26 | 0.682 to 1.373 | 54.9 | 1.119 | 154 + 7 |

Jitter by source at the worst lock point (ps rms, estimates):

| corner | oscillator | modulator | pump and bias | filter | reference | supply |
|---|---|---|---|---|---|---|
| tt (band 8, +40 MHz) | 0.175 | 0.314 | 0.723 | 0.030 | 0.053 | 0.162 |
| slow (band 2, −40 MHz) | 0.118 | 0.182 | 0.730 | 0.030 | 0.050 | 0.199 |
| fast (band 26, −40 MHz) | 0.918 | 0.185 | 0.503 | 0.016 | 0.046 | 0.346 |

The phase margin is lowest at the bottom of each band's window, where vctrl is low and the varactor load
largest (1.7 to 2.9 pF over the lock points and corners). With R3 at 15 kΩ it was 49.8° at slow; 8 kΩ moves the
third pole to about 4 MHz (doc/failures/lpf-r3-varactor-load.md). The bandwidth meets 0.7 to 1.4 MHz at tt and
slow and misses its lower limit at fast (0.682 MHz), where K_vco spreads from 68 MHz/V at the bottom of band 26's
window to 160 MHz/V at the top of band 14's, a 2.4 to 1 spread against a 2 to 1 bandwidth row
(doc/failures/model-bw-fast-kvco-spread.md). Jitter meets 1.5 ps and the stretch goal of 1.2 ps at every
corner. The pump's flicker (its sources and the always-on bleed) carries it at tt and slow; at fast the
oscillator's own noise is the largest term at the low-gain end of the window, where the loop's bandwidth is
lowest. The phase noise by source at tt (`doc/plots/phase_noise_tt.png`) is drawn by the bench itself when
`MODEL_DOCS` names the doc folder (`make model-plot CORNER=tt`).

What the estimate leaves out: the PFD's, divider's and output buffer's own noise (the architecture budgets
0.3 ps for them), supply noise through the pump's vdd-referred current, the oscillator's common-mode
sensitivity, and correlation between the flicker of different devices.

## Tests

| test | known answer |
|---|---|
| `tests/test_model_loop.py` | a second-order loop against its closed-form bandwidth, margin and crossover; a factor of 2 in I_cp or K_vco moves the bandwidth as the closed form does; the first plan's loop gives 50.6° and 1.55 MHz, and 47.3° and 1.99 MHz at ×1.35; revision 3's gives 1.03 MHz, 60.3° and 1.3 dB |
| `tests/test_model_timedomain.py` | a 20 ps reference step against the continuous closed loop within 5% of the step; the lock lag equals the bleed's; leakage, force, release and cycle counts; tuning tables, garbled and missing |
| `tests/test_model_mash.py` | the MASH equals `rtl/mash111.sv` under Icarus and the textbook modulator of `tests/test_mash.py`; its noise follows (2 sin πf/f_ref)⁶ |
| `tests/test_model_noise.py` | flat and power-law spectra to known jitter; each transfer's limits; the pump's cycle average; the sensitivity formula; the bit-true modulator against its linear shape; folding with and without the bleed |
| `tests/test_model_bench.py` | the bench's readers and fits on synthetic records with known answers, and garbled inputs |

The first plan's loop, for the known-answer test, is rebuilt from the design review's finding R1 and the
architecture's loop design:

| value | from |
|---|---|
| C2 2.1 pF, C3 2 pF | R1's text |
| R3 10 kΩ | R1's naive pole of 8 MHz: 1/(2π R3 C3) = 7.96 MHz |
| C1 42 pF, R1 17 kΩ | the two values that put the network's true poles at R1's 2.16 and 18 MHz (2.16 and 18.06 MHz) |
| I_cp 133 µA, K_vco 75 MHz/V, N 26 | the architecture's loop design; with the network above they give R1's 50.6° and 1.55 MHz, and 47.4° and 1.99 MHz at ×1.35 (R1: 47.3°) |

R1's other naive pole, 4.6 MHz, is near but not exactly 1/(2π R1 C2) = 4.46 MHz with these values.
