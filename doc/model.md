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
| integrated jitter | sqrt(∫ S_φ df from 10 kHz to 50 MHz) / (2π f_vco), with S_φ the one-sided phase noise at the oscillator plus the fabric clock's own edges; the fabric clock at f_vco/2 carries the same time jitter |

### Tuning

K_vco is the slope of the oscillator's measured tuning. The bench times the lowest, centre and highest bands
in use at 23 levels, 0.05 V apart over the control range 0.3 to 1.4 V, with the loop bench's held-level deck
(`oscillator_deck` and `level_frequency` of `benches/loop/run.py`): bias, oscillator, coil and D1 running as
its load, the filter on vctrl through 200 Ω, each level its own 15 ns transient from its own operating point,
the frequency timed over the last 3 ns. Each of these bands is read through a monotone cubic (PCHIP) of its
levels, and K_vco is that curve's slope (`model.vco.MeasuredTuning`). Every other band in use is timed at vmid
alone. Because the tank gives 1/f² = L·C, such a band is its own 1/f²(vmid) plus the varactors' part
1/f²(v) − 1/f²(vmid) of the measured bands on either side, weighted by band code. No curve is fitted through a
few points. At tt the measured bands show why: band 13 runs from 64 MHz/V at 0.3 V up to 161 MHz/V at 0.95 V
and back to 77 MHz/V at 1.4 V, where a quadratic through 0.3 V, vmid and 1.4 V rises straight from 70 to
159 MHz/V (`tests/test_model_tuning.py` holds the interpolation to 1% of an S-shaped curve that such a quadratic
misreads by 21 to 78%).

### Lock points and the pump code

The bench finds the bands in use with the logic's own band search (`benches/logic/rules.py`, read from
`rtl/echlo_pkg.sv`): every N from 25.35 to 26.65, 1 MHz apart, searched on counts of the measured f(vmid). A
band then serves every target within W = 12 MHz of its own f(vmid), widened by the search count's 3.125 MHz
step, that lies inside the specified range; these targets are taken 1 MHz apart. For each target the bench
takes the code the logic takes: the three GAIN_WINDOW counts at the pump's own force levels (vmid and one
ladder step either side, measured as the loop bench measures them) from the measured tuning, and
`rules.gain_code(counts, target)` for that target. The logic recomputes the code on every N write inside W, so
each target has its own code. Temperature then moves the band's tuning by up to D = 15 MHz with the code
fixed, so each target is also evaluated at seven drifts from −D to +D. At every such point the model takes
K_vco and the varactor load at its vctrl, I_cp from the transistor pump at that code and voltage, and N from
the target. A point whose vctrl falls outside 0.3 to 1.4 V is counted (`lock_points_outside`) and left out of
the bandwidth and margin, and a target whose counts fail `rules.reaches` is counted as a calibration failure
(`lock_points_unreached`).

## Noise

Each source's spectrum is carried to the oscillator through its own transfer. H = G/(1 + G) and
E = 1/(1 + G).

| source | spectrum | transfer to S_φ |
|---|---|---|
| oscillator white | free-running S_φ from its impulse sensitivity and the held tank's device noise (below) | \|E\|² |
| oscillator slow | S_df/f² of the tank's frequency noise from the tail current and the varactor taps (`benches/model/slow_noise.py`) | \|E\|² |
| modulator | bit-true MASH through the time-domain loop and its piecewise-linear pump; closed form below the run's band | the run's own closed loop |
| pump and bias | current noise at vcp, from `.noise` of the pump with the bias block in three states, averaged over the cycle | (2πN/I_cp)² \|H\|² |
| filter resistors | voltage noise at vctrl from `.noise` of `analog/lpf.sp`, pump port open | (K_vco/f)² \|E\|² (K_vco in Hz/V) |
| PFD | timing noise of the UP and DN edges (below) | (2π f_vco)² \|H\|² |
| dividers | timing noise of the retimed fb edge | (2π f_vco)² \|H\|² |
| output buffer | timing noise of the fabric clock's edge after the tank (D1's Q latch and the buffer) | (2π f_vco)², outside the loop |
| reference | −140 dBc/Hz at 10 kHz, 20 dB a decade down to a −155 dBc/Hz floor | N² \|H\|² |
| supply | 100 nV/√Hz white on vdd through the measured pushing | (K_push/f)² \|E\|² |

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter and phase
noise here are estimates from simulated sensitivities and device noise. Every log line of the bench that gives
them says so.

**Kit resistors.** The body of the kit's `sky130_fd_pr__res_xhigh_po` is silent in `.noise`
(`doc/failures/noise-kit-resistor-silent.md`). Every noise deck of the bench (filter, pump, held tank and the
block edges) goes through `benches/model/resistor_noise.py`, which places a noiseless VCCS across each xhigh_po
instance, driven by a plain resistor on a node of its own and set in the run to give the instance 4kT/R at the
deck's operating point. The bench's log says so and gives the number of resistors in its largest deck. A deck
with no xhigh_po in its circuit (the counter's) runs as it is.

**Oscillator white noise.** Three transients of the centre band at vmid share one deck and its time points:
20 charge kicks of +40 fC from n into p, three cycles apart and stepping through the cycle, the same kicks of
−40 fC, and none. Each kick's phase step is the shift of the kicked run's zero crossings of v(p) − v(n)
against the unkicked run's, averaged over the settled crossings after the kick (1.2 periods are left out while
the amplitude recovers) less the same over the interval before it, so no drift term of a fit can take a share
of it (`extract.kick_steps`). h(θ), the phase shift per coulomb, is the odd part, (Δφ₊ − Δφ₋)/2q; the even part
is the amplitude's second-order share, alike for both signs, and is printed. At tt (`build/model/tt4`) h_rms is
2.57e11 rad/C and h_dc +4.9e9 rad/C, with an even part of −3.6e-4 rad on average; the +40 fC kicks alone read a
mean of −4.0e9 rad/C and the −40 fC kicks +1.4e10 rad/C. The tank is then held by sources at the voltages of every other kick
phase of one unkicked cycle, and `.noise` gives the short-circuit differential noise current at each: with the
coil, at the carrier, and without it, from 10 kHz to 1 GHz for the flicker above each point's white level.
Then

    S_φ,free(f) = [ mean_θ(h² S_white) + mean_θ(h √S_flicker(f))² ] / (2πf)²

The white part folds from around every harmonic, so it adds in power over the cycle; the flicker reaches the
phase only through the mean of h and is taken as one coherent source.

**Oscillator slow noise.** The tank's frequency follows the tail current and every varactor tap, and their
slow noise reaches the phase as S_φ = S_df/f². `oscillator_slow()` in `benches/model/run.py` is where it
enters: it takes S_df (Hz²/Hz on the bench's noise grid) from `benches/model/slow_noise.py` and adds it to the
oscillator's free-running S_φ as a source of its own. Until that module is in the project the bench prints that
this term is missing and leaves it out of the total.

**Pump.** The pump's output noise is taken with the bleed alone, with UP steered out, and with UP and DN out.
A source that is out for a fraction d of the reference period adds d of its white noise and d² of its slow
noise. In lock DN is out for the PFD's reset delay and UP for that plus the bleed's lag.

**Modulator.** The bit-true MASH (`model/mash.py`, equal to `rtl/mash111.sv` cycle by cycle) drives the
time-domain loop at the centre band's lock point with the measured pump currents, bleed and reset delay. The
corrected fb error e_k = t_fb − t_ref − T_vco Σ(N_j − N) gives S_φ = (2π f_vco)² S_e. The run settles for 1500
periods and then records 4096 (doc/failures/model-modulator-start.md), so its Welch bins are 98 kHz apart. From
its third bin up the run's spectrum is used. Below that the closed form stands in: the LSB dither reaches the
modulus unshaped, a white sequence of variance 1/4 LSB² each reference period, and the divider's phase is its
running sum,

    S_φ,ref(f) = (2π/N)² · 2 σ² / (f_ref (2 sin πf/f_ref)²),   σ² = 2^-40 / 4,

plus the shaped quantisation (2π/N)² · 2/(12 f_ref) · (2 sin πf/f_ref)⁴, both referred to the reference and sent
through N²|H|². The walk alone is −126.4 dBc/Hz at 10 kHz at the oscillator before the loop, where the old
continuation of the run's second bin as 1/f² stood about 19 dB higher. `tests/test_model_noise.py` holds the
closed form to 0.8 dB of a 2^19-period bit-true run from 6 kHz to 1 MHz. For the other lock points the
divider-side spectrum is sent through each point's N²|H|². The pump's mismatch and the bleed fold the
modulator's noise only where the pump leaves its UP-only region; `tests/test_model_noise.py` shows no folding
with the bleed at 2% mismatch and about 0.28 ps of folding without it.

**PFD, dividers and output buffer.** Each edge's timing noise comes from its switching nodes, on the blocks'
schematics at the corner (`benches/model/edges.py`). The block is flattened into its devices, so every node
can be saved and held, and run in a transient with its real neighbours and loads:

| run | circuit | edges |
|---|---|---|
| detector | the PFD from reference and feedback through kit inverters, the pump's steering switches as its load (the reset delay's deck) | UP and DN rising, at f_ref |
| dividers | bias, oscillator and coil at the centre band and vmid; the whole prescaler from the tank; the output buffer from D1's Q outputs into 200 fF with the gate enabled | d1 rising (D1's I latch and its converter), at f_ref; the fabric clock rising (D1's Q latch and the buffer), at f_vco/2 |
| counter | the program counter with D1's two clocks from kit inverters, its fb_raw driven high from a kit inverter in place of its own flip-flop's output stage | fb rising through the retiming, at f_ref |

Each edge is traced back from the output through the node whose crossing came last before the present one's,
following transistors (gate or channel) and a resistor only into a gate fed through a coupling network, up to
the block's driven inputs; a node that drives no gate (inside a stack, or a pair's common source) is passed
through, and the two drains of a differential pair are one crossing. At each path node's crossing every
switching node of the block is held by a source at its transient value, and `.noise` gives the short-circuit
noise current S_i into the node's hold, while an AC run of the same hold gives its capacitance C and conductance
G. Noise charge gathered over the time the node takes from its rail to the crossing at its slope s moves the
crossing by Q/(C s); for a node that its own conductance holds (a diode), the window is cut to C/G. Each node's
white part is sampled once an edge, so it folds flat over 0 to half the edge's rate; its slow part passes as it
is. The path nodes add in power. The PFD's two edges both set the pump's width, so they add too. The feedback
path enters like the reference; D2, the four phases, the mux and the count are retimed on D1 in the counter, so
their timing moves only the retiming's setup margin and is left out. D1's Q latch and the buffer drive the
fabric clock outside the loop, so their timing adds to the tank's as it is. The bench prints each path node's
share.

## Parameters and where they come from

Every figure is measured by the `model` bench at its corner, in the order below. The decks are written by
`benches/model/decks.py`, and the oscillator's by `benches/loop/run.py`, into the run's folder.

| parameter | run |
|---|---|
| C1, R1, C2, R3, C3 | AC run of `lpf` with 1 A into vcp, fitted to Z at vcp and vctrl/vcp (10 kHz to 1 GHz) |
| filter resistor noise | `.noise` of the same deck at vctrl, kit resistors given 4kT/R |
| force levels, vmid | the loop bench's force deck: each force in turn ties the held output to its ladder level |
| reset delay | `pfd` with fb 1.2 ns behind the reference, loaded by the pump's switches: the DN pulse width |
| tuning | the loop bench's held-level oscillator deck: bands 8 and 18 at vmid first, then the lowest, centre and highest band in use at 23 levels and every other band in use at vmid, until the bands in use stop changing |
| pushing, varactor load | the centre band at vmid with vdd 50 mV higher (8 cycles after 2.5 ns); the oscillator at rest at 12 levels over the control range, Im(I)/ω on vctrl, read through a PCHIP |
| I_up, I_dn, bleed | DC runs of `cp` with `bias`: the lowest, centre and highest codes in use at vmid with UP off and on, codes between them interpolated straight (the pump's unit segments keep I_up linear in the code); the centre code also at the range's ends, and with DN on at vmid |
| pump noise | `.noise` of `cp` with `bias`, output on a source at the centre band's lock point, three states |
| h(θ), oscillator noise | the three kick transients and the held-tank `.noise` runs above |
| edge noise | the detector, dividers and counter runs and their held-node `.noise` runs above |

The bench measures whatever the netlists are when it runs. At tt its ngspice runs took 1,195 CPU-s
(`build/model/tt4`, with other runs sharing the machine): the tuning 549 s (467 s for the three bands at 23
levels, 82 s for the probes and the bands at vmid), the oscillator's slow noise 472 s (288 s of it the sinusoid),
the block edges 96 s, the kicks 45 s and the rest 34 s; the model took 73 s more, 23 s of it the modulator's
65,536 periods. The bench took 108 CPU-s at tt before the tuning was measured.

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

From `signoff sim signoff/echlo.toml model --corner C --out build/me/model_C` (model, on schematic blocks), on
the project's circuits: taps at 0.58 / 0.77 / 0.93 / 1.18 / 1.42 V at tt, the tail-gate filter at 2 MOhm with
20 pF, the pump at 3.55 µA × (17 + icode) and the logic's three-count gain rule. The three corners ran at once;
CPU is the bench's own count. This run leaves out the 2 MHz sinusoid that checks the tail's held step; that
check is the `char_slow_noise` bench's.

| corner | bands in use | codes | bandwidth (MHz) | phase margin (°) | jitter (ps rms, estimate) | CPU, ngspice + model (s) |
|---|---|---|---|---|---|---|
| tt | 11 | 3 to 6 | 0.904 to 1.122 | 57.45 | 0.985 | 918 + 78 |
| slow | 10 | 8 to 13 | 0.876 to 1.142 | 55.76 | 1.043 | 926 + 68 |
| fast | 13 | 0 to 4 | 0.887 to 1.193 | 56.99 | 0.938 | 1,132 + 66 |

Jitter by source at the worst lock point (ps rms, estimates; each source's method is printed beside it by the
bench):

| corner | oscillator white | oscillator slow | modulator | pump | filter | PFD | dividers | output buffer | reference | supply |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (band 12, −5.1 MHz, drift +15 MHz) | 0.088 | 0.223 | 0.296 | 0.732 | 0.264 | 0.074 | 0.065 | 0.449 | 0.052 | 0.065 |
| slow (band 6, +2.9 MHz, drift +5 MHz) | 0.111 | 0.171 | 0.223 | 0.801 | 0.271 | 0.126 | 0.133 | 0.478 | 0.051 | 0.126 |
| fast (band 20, +3.9 MHz, drift +10 MHz) | 0.079 | 0.269 | 0.398 | 0.710 | 0.239 | 0.053 | 0.061 | 0.191 | 0.053 | 0.185 |

Every model row is met at every corner: bandwidth inside 0.7 to 1.4 MHz, margin over 50° and jitter under
1.5 ps, and under the 1.2 ps stretch goal too. The earlier runs of this page (`build/model/tt4`, `slow2`,
`fast4`, on the 440 kOhm tail filter, the earlier taps and the earlier pump) gave 0.987 to 1.574 / 0.996 to
1.467 / 1.005 to 1.642 MHz, 50.97 / 49.88 / 52.31° and 1.246 / 1.394 / 1.169 ps; the highest bandwidth there lay
where a lock point drifted onto the varactors' gain peak (`doc/failures/model-bw-max-gain-peak.md`). With the
new taps the gain over ±D about a lock point spreads 9.8 / 16.5 / 11.6% (`build/me/vco_C`), and the pump's unit
now matches the rule's. The oscillator's slow term fell from 0.74 to 0.99 ps to 0.17 to 0.27 ps with the
tail's 2 MOhm filter and the tap filters. At fast the code reaches 0 at the highest-gain lock points
(`signoff/pending`: `gain-calibration-floor`). The planted `cp_reference` fault (the pump's reference resistor
halved), applied to a copy of the earlier branch, took bw_max at tt from 1.574 to 2.590 MHz and the margin to
37.95°; CI reruns it on these circuits.

The pump carries most of the jitter, then the output buffer. The slow term comes mostly from the taps (the top tap's reference at −81 MHz/V at tt)
and the tail (−3.5 MHz/mA); the pump's own flicker and its always-on bleed give the pump term. The output
buffer's share (0.45 ps at tt and slow) is the largest of the edge terms, from the flicker of its NMOS mirrors
at a node that ramps at 0.7 V/ns (`doc/failures/model-bench-edge-diode-window.md`). The phase noise by source at
tt (`doc/plots/phase_noise_tt.png`) is drawn by the bench itself when `MODEL_DOCS` names the doc folder
(`make model-plot CORNER=tt`); the committed plot is `build/model/tt4`'s, on the earlier circuits named above,
and has not been redrawn from `build/me/model_tt` yet.

What the estimate leaves out: supply noise through the pump's vdd-referred current, the oscillator's
common-mode sensitivity, correlation between the flicker of different devices, and the edges of D2, the phases,
the mux and the count, which the counter's retiming on D1 takes out of the fb edge's timing.

## Tests

| test | known answer |
|---|---|
| `tests/test_model_loop.py` | a second-order loop against its closed-form bandwidth, margin and crossover; a factor of 2 in I_cp or K_vco moves the bandwidth as the closed form does; the first plan's loop gives 50.6° and 1.55 MHz, and 47.3° and 1.99 MHz at ×1.35; revision 3's gives 1.03 MHz, 60.3° and 1.3 dB |
| `tests/test_model_tuning.py` | an S-shaped tuning (62 to 160 MHz/V) read within 1% in gain at five lock points where a three-point quadratic is 21 to 78% off; bands measured at vmid alone from their neighbours, bands in either order; falling, short and missing curves refused |
| `tests/test_model_timedomain.py` | a 20 ps reference step against the continuous closed loop within 5% of the step; the lock lag equals the bleed's; leakage, force, release and cycle counts; tuning tables, garbled and missing |
| `tests/test_model_mash.py` | the MASH equals `rtl/mash111.sv` under Icarus and the textbook modulator of `tests/test_mash.py`; its noise follows (2 sin πf/f_ref)⁶ |
| `tests/test_model_noise.py` | flat and power-law spectra to known jitter; each transfer's limits; the pump's cycle average; the sensitivity formula; the bit-true modulator against its linear shape; folding with and without the bleed; the dither's walk against a 2^19-period bit-true run and its value at 10 kHz; an edge's timing from a held node's noise |
| `tests/test_model_edges.py` | flattening with parameters; the traced path of an inverter chain, a stack and a differential pair; a node's share with and without its own conductance, white and slow; garbled inputs |
| `tests/test_model_bench.py` | the bench's readers and fits on synthetic records with known answers; h(θ) from kicks of both signs against an unkicked record with an even part and drift, signs swapped; the lock window and the counts; garbled inputs |

The first plan's loop, for the known-answer test, is rebuilt from the design review's finding R1 and the
architecture's loop design:

| value | from |
|---|---|
| C2 2.1 pF, C3 2 pF | R1's text |
| R3 10 kΩ | R1's naive pole of 8 MHz: 1/(2π R3 C3) = 7.96 MHz |
| C1 42 pF, R1 17 kΩ | the two values that put the network's true poles at R1's 2.16 and 18 MHz (2.16 and 18.06 MHz) |
| I_cp 133 µA, K_vco 75 MHz/V, N 26 | the architecture's loop design; with the network above they give R1's 50.6° and 1.55 MHz, and 47.4° and 1.99 MHz at ×1.35 (R1: 47.3°) |

R1's other naive pole, 4.6 MHz, is near but not exactly 1/(2π R1 C2) = 4.46 MHz with these values.
