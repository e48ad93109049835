"""The oscillator's slow noise: result = slow_noise.measure(runner, decks, band, vctrl, grid) at the bench's corner.

The tank's frequency follows the tail current and the varactor taps. Their sensitivities are measured by held
steps, each level its own transient from its own operating point, and the tail's is checked by a sinusoidal
modulation whose FM sideband is read from the zero crossings. `.noise` on a noiseless sum of the nodes, each
weighted by its sensitivity with its sign, then gives the frequency noise S_df(f) with sources common to the
tail and the taps (the bias block) added coherently. Estimates from simulated sensitivities and device noise:
ngspice has no periodic noise analysis and its devices are silent in transient.
"""
from __future__ import annotations

import importlib.util
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))


def _load(name, relative):
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


parts = _load("loop_parts", "benches/loop/parts.py")
resistor_noise = _load("resistor_noise", "benches/model/resistor_noise.py")

from model import noise  # noqa: E402
from model.loop import LockPoint  # noqa: E402
from model.network import Filter  # noqa: E402

# held steps
TAIL_GATE_STEP = 3e-3            # V on the tail's gate, about 0.1 mA of tail
TAP_STEP = 0.03                  # V on one tap, the others held at their operating points
CONTROL_STEP = 0.03              # V on vctrl, for K_vco at the same point
# The tail's step moves the amplitude, and the varactor gates take the rectified charge back through their
# bias resistors: the frequency difference settles with about 12 ns, within 1% by 50 ns. A tap's step
# settles within 1% by 10 ns.
TAIL_SETTLE = 50e-9
TAP_SETTLE = 10e-9
CYCLES = 12                      # timed after the settling
STEP_TIME = 7e-12                # about 55 steps a cycle
PERIOD_BOUND = 0.5e-9

# sinusoidal modulation, in series with the tail's gate (bench only), slow enough for the quasi-static
# sensitivity to hold
MOD_FREQUENCY = 2e6
MOD_AMPLITUDE = 3e-3             # V peak on the tail's gate
MOD_SETTLE = 40e-9
MOD_PERIODS = 1
MOD_STEP = 7e-12

# noise deck
NOISE_SWEEP = (1e3, 1e8, 10)     # Hz, Hz, points a decade
TANK = "vco"
COPY = "vco_bench"

# a 1 MHz loop for the quasi-static jitter estimate: the architecture's nominal lock point at tt
NOMINAL_LOOP = LockPoint(133e-6, 75e6, 26.0, Filter(120e-12, 11e3, 3e-12, 8e3, 1.5e-12, 2e-12))


class SlowNoiseError(RuntimeError):
    """A netlist, wave or spectrum from which no sensitivity or spectrum can be taken."""


# ---------------------------------------------------------------- the oscillator's bench copy

@dataclass(frozen=True)
class Copy:
    """The oscillator as a bench copy: its tail's gate split from the filter, its tail current sensed, and
    its taps and varactor gates made ports."""

    text: str
    ports: tuple
    taps: tuple
    gates: dict = field(default_factory=dict)


def bench_copy(netlist_text, cell=TANK, name=COPY):
    """A copy of the oscillator subcircuit for the slow-noise decks.

    The tail's devices (instances named xtail*) get their gate on port tail_gate and their drain through a
    0 V sense into the old drain node; port tail_current carries the sensed current as a voltage (1 V/A). The
    filter's output (their old gate node) becomes port tail_filter. The taps are the nodes that two or more
    varactor gate-bias resistors (xrb*) share; each resistor's other node is a varactor gate."""
    ports, body = parts.subcircuit(netlist_text, cell)
    lines, filter_node, drain = [], None, None
    tails = 0
    for line in body:
        words = line.split()
        if words[0].lower().startswith("xtail"):
            d, g = words[1], words[2]
            if filter_node not in (None, g) or drain not in (None, d):
                raise SlowNoiseError(f"tail devices on different nodes: {line}")
            filter_node, drain = g, d
            words[1], words[2] = "tail_drain", "tail_gate"
            tails += 1
            line = " ".join(words)
        lines.append(line)
    if not tails:
        raise SlowNoiseError(f"no tail device (xtail*) in {cell}")

    resistors = [line.split() for line in body if line.split()[0].lower().startswith("xrb")]
    count = {}
    for words in resistors:
        for node in words[1:3]:
            count[node] = count.get(node, 0) + 1
    taps, gates = [], {}
    for words in resistors:
        shared = [node for node in words[1:3] if count[node] >= 2]
        if len(shared) != 1:
            raise SlowNoiseError(f"gate-bias resistor without one shared tap: {' '.join(words)}")
        tap = shared[0]
        gate = words[2] if words[1] == tap else words[1]
        if tap not in taps:
            taps.append(tap)
        gates.setdefault(tap, []).append(gate)
    if not taps:
        raise SlowNoiseError(f"no varactor gate-bias resistor (xrb*) in {cell}")
    for gate in (g for tap in taps for g in gates[tap]):
        if gate in ports:
            raise SlowNoiseError(f"varactor gate {gate} is a port of {cell}")

    # a tap that is a port already (the top tap on tref) keeps its port and net
    extra = ["tail_gate", filter_node, "tail_current"] + [t for t in taps if t not in ports]
    extra += [g for tap in taps for g in gates[tap]]
    lines += [f"vtail_sense tail_drain {drain} 0", "htail_sense tail_current 0 vtail_sense 1"]
    text = "\n".join([f"* {cell} for the slow-noise decks: tail gate split, tail current sensed, taps as ports",
                      f".subckt {name} {' '.join(ports + extra)}", *lines, f".ends {name}"])
    return Copy(text, tuple(ports), tuple(taps), {tap: tuple(gates[tap]) for tap in taps})


def place_copy(lines, copy, instance="xvco"):
    """The oscillator's instance line in `lines` replaced by the bench copy; the extra ports go to nets
    tail_gate, tail_filter, tail_current, tap_<tap> and gate_<gate>. Returns (lines, {tap: net})."""
    found = [k for k, line in enumerate(lines) if line.split() and line.split()[0] == instance]
    if len(found) != 1:
        raise SlowNoiseError(f"{len(found)} instances {instance} in the deck's lines")
    words = lines[found[0]].split()
    if words[-1] != TANK or len(words) != len(copy.ports) + 2:
        raise SlowNoiseError(f"not an instance of {TANK}: {lines[found[0]]}")
    taps = {t: (words[1 + copy.ports.index(t)] if t in copy.ports else f"tap_{t}") for t in copy.taps}
    nets = ["tail_gate", "tail_filter", "tail_current"] + [taps[t] for t in copy.taps if t not in copy.ports]
    nets += [f"gate_{g}" for t in copy.taps for g in copy.gates[t]]
    out = list(lines)
    out[found[0]] = " ".join(words[:-1] + nets + [COPY])
    return out, taps


# ---------------------------------------------------------------- decks

def _body(decks, band, copy, modulation="dc 0", taps=None, hold=None):
    """The oscillator's deck lines with the bench copy in place, the tail's gate source, and every tap held
    at `taps` ({tap: V}) when given. Returns (lines, {tap: net})."""
    lines, nets = place_copy(decks.oscillator(band, hold=hold), copy)
    lines = [copy.text] + lines + [f"vtail_mod tail_gate tail_filter {modulation}"]
    if taps:
        lines += [f"vtap_{tap} {nets[tap]} 0 dc {taps[tap]:.6f}" for tap in copy.taps]
    return lines, nets


def op_deck(decks, band, vctrl, copy):
    """The oscillator's operating point, taps free: 'tap <name> <V>' for every tap."""
    body, nets = _body(decks, band, copy)
    control = [f"alter vcontrol dc={vctrl:.5f}", "op"]
    for tap in copy.taps:
        control += [f"let tap_value = v({nets[tap]})", f"echo tap {tap} $&tap_value"]
    return decks.deck("oscillator operating point for the held steps", body, control)


def step_levels(copy, taps, vctrl):
    """(name, gate offset, tap voltages, vctrl, settle) of every held level: the tail's gate ± its step,
    each tap ± its step, and vctrl ± its step."""
    levels = []
    for sign, s in (("minus", -1), ("plus", 1)):
        levels.append((f"tail_{sign}", s * TAIL_GATE_STEP, dict(taps), vctrl, TAIL_SETTLE))
    for tap in copy.taps:
        for sign, s in (("minus", -1), ("plus", 1)):
            moved = dict(taps)
            moved[tap] = taps[tap] + s * TAP_STEP
            levels.append((f"tap_{tap}_{sign}", 0.0, moved, vctrl, TAP_SETTLE))
    for sign, s in (("minus", -1), ("plus", 1)):
        levels.append((f"vctrl_{sign}", 0.0, dict(taps), vctrl + s * CONTROL_STEP, TAP_SETTLE))
    return levels


def step_deck(decks, band, copy, taps, levels, tank_start):
    """Each level its own transient from its own operating point, written to step_<name>.txt."""
    body = _body(decks, band, copy, taps=taps)[0] + [tank_start]
    control = []
    for name, gate, values, vctrl, settle in levels:
        stop = settle + (CYCLES + 2) * PERIOD_BOUND
        control += [f"alter vcontrol dc={vctrl:.5f}", f"alter vtail_mod dc={gate:.6f}"]
        control += [f"alter vtap_{tap} dc={values[tap]:.6f}" for tap in copy.taps]
        control += [f"tran 0.1p {stop:.4e} 0 {STEP_TIME:.2e}",
                    f"wrdata step_{name}.txt v(p) v(n) v(tail_current)", "destroy all"]
    return decks.deck("oscillator held steps of the tail and the taps", body, control)


def sine_deck(decks, band, vctrl, copy, tank_start):
    """The tail's gate modulated by MOD_AMPLITUDE at MOD_FREQUENCY from MOD_SETTLE, written to sine.txt."""
    modulation = f"dc 0 sin(0 {MOD_AMPLITUDE:.4e} {MOD_FREQUENCY:.4e} {MOD_SETTLE:.4e})"
    body = _body(decks, band, copy, modulation=modulation)[0] + [tank_start]
    stop = MOD_SETTLE + MOD_PERIODS / MOD_FREQUENCY + 2 * PERIOD_BOUND
    control = [f"alter vcontrol dc={vctrl:.5f}", f"tran 0.1p {stop:.4e} 0 {MOD_STEP:.2e}",
               "wrdata sine.txt v(p) v(n) v(tail_current)"]
    return decks.deck("oscillator with its tail current modulated", body, control)


def noise_deck(decks, band, vctrl, copy, common_mode, gains, folder):
    """The tank held at its running common mode; `.noise` on sum_k K_k x_k and on each node alone.

    gains: {'tail': Hz/A, tap: Hz/V}. A tap's node is the mean of its varactor gates, so the gate-bias
    resistors' own noise is in it. The summing sources are noiseless measurement elements of this deck only.
    Writes noise_total.txt and noise_<node>.txt (onoise, per √Hz). Returns (text, kit resistors)."""
    body = _body(decks, band, copy, hold=(common_mode, common_mode))[0]
    nodes = {"tail": "v(tail_current)"}
    for tap in copy.taps:
        gates = copy.gates[tap]
        body.append(f"bnode_{tap} node_{tap} 0 v = ({' + '.join(f'v(gate_{g})' for g in gates)}) / {len(gates)}")
        nodes[tap] = f"v(node_{tap})"
    terms = " + ".join(f"({gains[name]:.6e}) * {probe}" for name, probe in nodes.items())
    body += ["* frequency deviation, Hz: sensitivities times nodes, signs kept (measurement only)",
             f"bsum slow 0 v = {terms}"]
    low, high, count = NOISE_SWEEP
    control = [f"alter vcontrol dc={vctrl:.5f}"]
    for name, probe in [("total", "v(slow)")] + list(nodes.items()):
        control += [f"noise {probe} vsp dec {count} {low:.4e} {high:.4e}", "setplot noise1",
                    f"wrdata noise_{name}.txt onoise_spectrum", "destroy all"]
    text = decks.deck("slow noise of the tail and the taps", body, control)
    return resistor_noise.noise_deck(text, decks.netlist, folder, name="slow_noise_netlist.spice", each=False)


# ---------------------------------------------------------------- measurements on arrays

def read_wave(path, columns):
    """{name: array} of a wrdata table (wr_singlescale, wr_vecnames) with the named columns."""
    path = Path(path)
    if not path.is_file():
        raise SlowNoiseError(f"{path.name}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise SlowNoiseError(f"{path.name}: no data")
    names = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SlowNoiseError(f"{path.name}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SlowNoiseError(f"{path.name}: {data.shape} numbers under {len(names)} names")
    table = {}
    for name in columns:
        if name.lower() not in names:
            raise SlowNoiseError(f"{path.name}: no column {name}")
        table[name] = data[:, names.index(name.lower())]
    return table


def rising_crossings(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    index = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    return time[index] - value[index] * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


def cycle_means(time, value, edges):
    """The mean of value over each interval between successive edges (trapezoids, edges interpolated)."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), np.asarray(edges, float)
    points = np.concatenate([time, edges])
    order = np.argsort(points, kind="stable")
    points = points[order]
    values = np.interp(points, time, value)
    area = np.concatenate([[0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(points))])
    at = np.interp(edges, points, area)
    return np.diff(at) / np.diff(edges)


def held_level(time, vp, vn, current, start, cycles=CYCLES):
    """(frequency, mean tail current, mean common mode) over `cycles` whole cycles after `start`."""
    crossings = rising_crossings(time, np.asarray(vp) - np.asarray(vn))
    crossings = crossings[crossings >= start]
    if len(crossings) < cycles + 1:
        raise SlowNoiseError(f"{len(crossings)} crossings after {start * 1e9:.1f} ns, {cycles + 1} needed")
    edges = crossings[:cycles + 1]
    span = edges[-1] - edges[0]
    # the period by a straight fit through every crossing, so no single crossing's error sets it
    period = np.polyfit(np.arange(cycles + 1), edges, 1)[0]
    mean_current = float(np.mean(cycle_means(time, current, edges)))
    common = 0.5 * (np.asarray(vp) + np.asarray(vn))
    common_mode = float(np.mean(cycle_means(time, common, edges)))
    if not (period > 0 and span > 0):
        raise SlowNoiseError("no period")
    return 1 / period, mean_current, common_mode


def step_sensitivity(minus, plus, stimulus=None):
    """(f+ − f−) / (x+ − x−): levels are (frequency, x) pairs, or x is given as the stimulus step."""
    (f_minus, x_minus), (f_plus, x_plus) = minus, plus
    change = (x_plus - x_minus) if stimulus is None else stimulus
    if not (np.isfinite(change) and abs(change) > 0):
        raise SlowNoiseError(f"no stimulus between the levels ({x_minus}, {x_plus})")
    return (f_plus - f_minus) / change


@dataclass(frozen=True)
class Sideband:
    """FM read from a modulated run: phasors at the modulation frequency (cos reference)."""

    f_mod: float
    carrier: float
    phase: complex          # rad
    current: complex        # A
    residual: float         # rms of the crossing fit, s

    @property
    def deviation(self):
        """Frequency deviation phasor, Hz: Δf = (1/2π) dφ/dt."""
        return 1j * self.f_mod * self.phase

    @property
    def gain(self):
        """Δf / ΔI as a phasor (Hz/A); its real part is the quasi-static sensitivity, sign kept."""
        return self.deviation / self.current

    @property
    def measured_dbc(self):
        """Each first sideband of the FM, β/2 with β the peak phase deviation."""
        return 20 * np.log10(abs(self.phase) / 2)

    def predicted_dbc(self, sensitivity):
        """The sideband that a quasi-static sensitivity (Hz/A) gives for the measured current."""
        return 20 * np.log10(abs(sensitivity * self.current) / self.f_mod / 2)


def sideband(time, vp, vn, current, f_mod, start=MOD_SETTLE, periods=MOD_PERIODS):
    """Phase demodulation of the tank's rising zero crossings over whole modulation periods after `start`.

    The crossing times are fitted by a line, a slow quadratic and a sinusoid at f_mod; the phase is
    φ = −2π f0 δt, so a crossing that comes late is a phase lag. The tail current is averaged over each
    cycle and fitted the same way."""
    crossings = rising_crossings(time, np.asarray(vp) - np.asarray(vn))
    window = (crossings >= start) & (crossings <= start + periods / f_mod)
    edges = crossings[window]
    if len(edges) < 20 or edges[-1] - edges[0] < 0.9 * periods / f_mod:
        raise SlowNoiseError(f"{len(edges)} crossings in the modulated window: the wave is short or not running")
    index = np.arange(len(edges), dtype=float)
    scale = index / index[-1]
    omega = 2 * np.pi * f_mod
    design = np.column_stack([np.ones_like(index), index, scale ** 2, np.cos(omega * edges), np.sin(omega * edges)])
    solution, *_ = np.linalg.lstsq(design, edges, rcond=None)
    residual = float(np.sqrt(np.mean((design @ solution - edges) ** 2)))
    period = solution[1]
    delay = solution[3] - 1j * solution[4]
    phase = -2 * np.pi * delay / period

    means = cycle_means(time, current, edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    centred = (middle - middle[0]) / (middle[-1] - middle[0])
    design = np.column_stack([np.ones_like(middle), centred, np.cos(omega * middle), np.sin(omega * middle)])
    fit, *_ = np.linalg.lstsq(design, means, rcond=None)
    current_phasor = fit[2] - 1j * fit[3]
    if not abs(current_phasor) > 1e-4 * abs(fit[0]):
        raise SlowNoiseError("no current modulation in the run")
    return Sideband(f_mod, 1 / period, complex(phase), complex(current_phasor), residual)


def spectrum(path):
    """(frequency, one-sided PSD) of a noise run's onoise table, squared from its per-√Hz column."""
    table = read_wave(path, ("frequency", "onoise_spectrum"))
    f, density = table["frequency"], table["onoise_spectrum"]
    if np.any(np.diff(f) <= 0) or np.any(density < 0):
        raise SlowNoiseError(f"{Path(path).name}: frequencies not rising or a negative density")
    return f, density ** 2


def on_grid(grid, f, psd):
    """A PSD on another grid, log-log between points; the grid must lie inside the run's sweep."""
    grid = np.asarray(grid, float)
    if grid.min() < f[0] * (1 - 1e-9) or grid.max() > f[-1] * (1 + 1e-9):
        raise SlowNoiseError(f"grid {grid.min():.3g} to {grid.max():.3g} Hz outside the sweep {f[0]:.3g} "
                             f"to {f[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))


def jitter(f, s_df, carrier, point=NOMINAL_LOOP):
    """Quasi-static estimate: S_φ = S_df/f² through the loop's 1/(1+G) (free-running with point None),
    integrated over the jitter band."""
    f = np.asarray(f, float)
    transfer = 1.0 if point is None else np.abs(point.error(f)) ** 2
    return noise.integrated_jitter(f, np.asarray(s_df) / f ** 2 * transfer, carrier)


# ---------------------------------------------------------------- the whole measurement

@dataclass
class Result:
    """Sensitivities in Hz/A (tail) and Hz/V (taps, K_vco); spectra in Hz²/Hz on `grid`, node noise in
    A²/Hz (tail) and V²/Hz (taps)."""

    carrier: float
    tail: float
    taps: dict
    k_vco: float
    sine: object  # a Sideband, or None where the sinusoid was not run
    grid: np.ndarray
    total: np.ndarray
    by_node: dict
    node_noise: dict
    tail_current: float
    common_mode: float
    resistors: int

    @property
    def sine_measured_dbc(self):
        return None if self.sine is None else self.sine.measured_dbc

    @property
    def sine_predicted_dbc(self):
        return None if self.sine is None else self.sine.predicted_dbc(self.tail)


def _lines(text, key, fields):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == key:
            if len(words) != fields + 1:
                raise SlowNoiseError(f"garbled line: {line.strip()}")
            rows.append(words[1:])
    return rows


def operating_taps(text, copy):
    values = {}
    for name, value in _lines(text, "tap", 2):
        try:
            values[name] = float(value)
        except ValueError:
            raise SlowNoiseError(f"tap {name}: {value}") from None
    if set(values) != set(copy.taps) or not all(0 <= v < 2.5 for v in values.values()):
        raise SlowNoiseError(f"taps at the operating point: {values}, expected {copy.taps}")
    return values


def measure(runner, decks, band, vctrl, grid, tank_start=".ic v(p)=0.585 v(n)=0.485", sine=True):
    """Held steps, the sinusoid (unless sine=False) and the noise deck at the runner's corner, for one band at
    one vctrl."""
    folder = Path(runner.folder)
    copy = bench_copy(Path(decks.netlist).read_text(errors="replace"))
    taps = operating_taps(runner.run("slow_op", op_deck(decks, band, vctrl, copy)), copy)
    levels = step_levels(copy, taps, vctrl)
    runs = {"steps": lambda: runner.run("slow_steps", step_deck(decks, band, copy, taps, levels, tank_start))}
    if sine:
        runs["sine"] = lambda: runner.run("slow_sine", sine_deck(decks, band, vctrl, copy, tank_start))
    runner.parallel(runs)

    held = {}
    for name, _, _, _, settle in levels:
        wave = read_wave(folder / f"step_{name}.txt", ("time", "v(p)", "v(n)", "v(tail_current)"))
        held[name] = held_level(wave["time"], wave["v(p)"], wave["v(n)"], wave["v(tail_current)"], settle)
    tail = step_sensitivity((held["tail_minus"][0], held["tail_minus"][1]),
                            (held["tail_plus"][0], held["tail_plus"][1]))
    gains = {"tail": tail}
    for tap in copy.taps:
        gains[tap] = step_sensitivity((held[f"tap_{tap}_minus"][0], 0.0), (held[f"tap_{tap}_plus"][0], 0.0),
                                      stimulus=2 * TAP_STEP)
    k_vco = step_sensitivity((held["vctrl_minus"][0], 0.0), (held["vctrl_plus"][0], 0.0),
                             stimulus=2 * CONTROL_STEP)
    carrier = 0.5 * (held["tail_minus"][0] + held["tail_plus"][0])
    current = 0.5 * (held["tail_minus"][1] + held["tail_plus"][1])
    common_mode = 0.5 * (held["tail_minus"][2] + held["tail_plus"][2])

    modulated = None
    if sine:
        wave = read_wave(folder / "sine.txt", ("time", "v(p)", "v(n)", "v(tail_current)"))
        modulated = sideband(wave["time"], wave["v(p)"], wave["v(n)"], wave["v(tail_current)"], MOD_FREQUENCY)

    text, resistors = noise_deck(decks, band, vctrl, copy, common_mode, gains, folder)
    output = resistor_noise.rejoined(runner.run("slow_noise", text))
    resistor_noise.measured(output, resistors)
    f, total = spectrum(folder / "noise_total.txt")
    by_node, node_noise = {}, {}
    for name in gains:
        nf, psd = spectrum(folder / f"noise_{name}.txt")
        node_noise[name] = on_grid(grid, nf, psd)
        by_node[name] = gains[name] ** 2 * node_noise[name]
    return Result(carrier, tail, {tap: gains[tap] for tap in copy.taps}, k_vco, modulated,
                  np.asarray(grid, float), on_grid(grid, f, total), by_node, node_noise, current, common_mode,
                  len(resistors))


# ---------------------------------------------------------------- on its own, as a command bench

GRID = np.logspace(4, np.log10(5e7), 241)
REPORTED = (1e4, 1e5, 1e6)


def main():
    import os
    import time

    sys.path.insert(0, str(HERE))
    sys.path.insert(0, str(ROOT / "benches"))
    import decks as deck_text
    import run as bench

    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    decks = deck_text.Decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]))
    runner = bench.Runner(folder)
    band = int(os.environ.get("SLOW_NOISE_BAND", "16"))
    vctrl = float(os.environ.get("SLOW_NOISE_VCTRL", "0.85"))
    result = measure(runner, decks, band, vctrl, GRID)

    print(f"# slow noise at corner {os.environ.get('SIGNOFF_CORNER', '?')}, band {band}, vctrl {vctrl} V "
          f"(schematic; S_df and jitter are estimates from simulated sensitivities and device noise)")
    print(f"# {result.resistors} kit resistors given their thermal noise; cpu of ngspice runs: "
          + ", ".join(f"{k} {v:.1f} s" for k, v in runner.cpu.items()))
    figures = {"carrier_ghz": result.carrier / 1e9, "tail_ma": result.tail_current * 1e3,
               "k_tail_mhz_ma": result.tail / 1e9, "k_vco_mhz_v": result.k_vco / 1e6,
               "k_taps_sum_mhz_v": sum(result.taps.values()) / 1e6}
    figures.update({f"k_tap_{tap}_mhz_v": value / 1e6 for tap, value in result.taps.items()})
    figures.update({"sine_mhz": MOD_FREQUENCY / 1e6, "sine_k_mhz_ma": result.sine.gain.real / 1e9,
                    "sine_k_phase_deg": float(np.degrees(np.angle(result.sine.gain / np.sign(result.tail)))),
                    "sine_measured_dbc": result.sine_measured_dbc, "sine_predicted_dbc": result.sine_predicted_dbc})
    for offset in REPORTED:
        label = f"{offset / 1e3:g}k" if offset < 1e6 else f"{offset / 1e6:g}m"
        at = lambda s: float(np.exp(np.interp(np.log(offset), np.log(GRID), np.log(s))))  # noqa: E731
        figures[f"tail_noise_na_{label}"] = np.sqrt(at(result.node_noise["tail"])) * 1e9
        figures[f"sdf_total_{label}"] = at(result.total)
        figures.update({f"sdf_{name}_{label}": at(s) for name, s in result.by_node.items()})
    figures["jitter_total_ps"] = jitter(GRID, result.total, result.carrier) * 1e12
    figures.update({f"jitter_{name}_ps": jitter(GRID, s, result.carrier) * 1e12
                    for name, s in result.by_node.items()})
    figures["jitter_loop_bw_mhz"] = NOMINAL_LOOP.bandwidth() / 1e6
    figures["cpu_ngspice_s"] = sum(runner.cpu.values())
    figures["cpu_script_s"] = time.process_time() - started
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SlowNoiseError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SlowNoiseError, resistor_noise.ResistorNoiseError, parts.NetlistError, OSError, ValueError,
            KeyError, RuntimeError) as exc:
        print(f"slow noise: {exc}", file=sys.stderr)
        sys.exit(1)
