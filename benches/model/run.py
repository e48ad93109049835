#!/usr/bin/env python3
"""Model bench: the blocks measured at this corner, then the loop's bandwidth, phase margin and jitter (model).

Random jitter and phase noise here are estimates from simulated sensitivities and device noise: ngspice has no
periodic noise analysis and its devices are silent in transient.
"""
from __future__ import annotations

import json
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import decks as deck_text  # noqa: E402
import extract  # noqa: E402
import ngspice_run  # noqa: E402
import resistor_noise  # noqa: E402
import slow_noise  # noqa: E402
from model import noise  # noqa: E402
from model.loop import LockPoint  # noqa: E402
from model.network import Filter  # noqa: E402
from model.vco import MeasuredTuning  # noqa: E402

rules = deck_text._load("logic_rules", "benches/logic/rules.py")
loop = deck_text.parts.load_script("loop_run", ROOT / "benches" / "loop" / "run.py")
edges = deck_text.edges

# frequency plan and windows
F_REF = 100e6
RANGE_HZ = (2.535e9, 2.665e9)
WINDOW_HZ = rules.RESEARCH_KHZ * 1e3                                   # W, the logic's re-search distance
RESOLUTION_HZ = F_REF * rules.COUNT_DIVIDE / rules.SEARCH_WINDOW       # the search count's step at the VCO
DRIFT_HZ = 15e6                                                        # the architecture's drift allowance D
TARGET_STEP = 1e6                                                      # lock points across the window
DRIFT_STEPS = 7                                                        # drifts across -D to +D
CONTROL_RANGE = (0.3, 1.4)
LEVELS = np.round(np.linspace(CONTROL_RANGE[0], CONTROL_RANGE[1], 23), 4)   # 0.05 V steps
LOAD_LEVELS = np.round(np.linspace(CONTROL_RANGE[0], CONTROL_RANGE[1], 12), 4)
PUSH_STEP = 0.05                     # supply step for the pushing, V

# the first oscillator runs, at vmid, bracket the bands in use at every corner
PROBE_BANDS = (8, 18)

# charge kicks for the impulse sensitivity, each sign and none
KICKS = 20
KICK_SPACING = 3                     # cycles between kicks
KICK_CHARGE = 40e-15                 # about 1% of the tank's charge swing

NOISE_GRID = np.logspace(4, np.log10(5e7), 241)
NOISE_EVERY = 2                      # held-tank noise at every other kick phase
FILTER_AC = (1e4, 1e9, 10)
NOISE_SWEEP = (1e3, 1e9, 2)
TANK_FLICKER = (1e4, 1e9, 1)
EDGE_SWEEP = (1e4, 1e9, 2)
FILTER_GUESS = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12)
# The modulator's run resolves 3 kHz, so the closed form stands in only below its third bin (9 kHz). A 4096-period
# run left everything under 290 kHz to the closed form, which misses the run's own excess there (10 dB at
# 300 kHz, from the pump pulses' ripple on vctrl, with or without mismatch).
MODULATOR_PERIODS = 1 << 16
MODULATOR_SEGMENT = 1 << 15
MODULATOR_SETTLE = 1500               # periods, for the slow mode of the C1 R1 zero
MODULATOR_BINS = 3

# block edges: the dividers' run, the counter's and the detector's
DIVIDER_STOP = 6.5e-9
# The divider deck's operating point (oscillator, prescaler and output buffer) can fail gmin and source
# stepping, and ngspice then runs the transient from a state in which the tank never starts. Each option set
# is tried in turn until one finds the operating point; gmin 3e-10 S converged it at fast where the loop
# bench's whole-core options did not, so it comes second.
DIVIDER_OPTIONS = (".option method=trap", ".option method=trap sparse gmin=3e-10 noopiter",
                   ".option method=trap sparse gmin=1e-10 noopiter")
DIVIDER_SETTLE = 4e-9                 # the tank, D2 and the gate's synchroniser running
COUNTER_STOP = 2.2e-9
EDGE_STEP = 7e-12

SOURCES = ("oscillator_white", "oscillator_slow", "modulator", "pump", "filter", "pfd", "dividers",
           "output_buffer", "reference", "supply")


class BenchError(RuntimeError):
    """A simulation that failed or a result that can't be used."""


# ---------------------------------------------------------------- running ngspice

class Runner:
    """Runs decks in the bench's folder, at most two at once, and keeps the CPU time of each."""

    def __init__(self, folder, netlist=None):
        self.folder = Path(folder)
        self.netlist = str(netlist or os.environ.get("SIGNOFF_NETLIST", ""))
        self.cpu = {}
        self.slots = threading.Semaphore(2)
        self.resistors = 0

    def run_path(self, name, path):
        with self.slots:
            try:
                output, self.cpu[name] = ngspice_run.run_deck(path)
            except ngspice_run.NgspiceError as exc:
                self.cpu[name] = exc.cpu
                raise BenchError(str(exc)) from None
        return output

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return self.run_path(name, path)

    def run_noise(self, name, text):
        """A noise deck with every kit resistor's thermal noise added (benches/model/resistor_noise.py); a deck
        with no xhigh_po in its circuit runs as it is."""
        noises = sum(1 for line in text.splitlines() if line.lstrip().lower().startswith("noise "))
        if not resistor_noise.placed(text, Path(self.netlist).read_text(errors="replace")):
            return self.run(name, text)
        text, placed = resistor_noise.noise_deck(text, self.netlist, self.folder, name=f"{name}_netlist.spice")
        output = rejoined(self.run(name, text))
        resistor_noise.measured(output, placed, runs=noises)
        self.resistors = max(self.resistors, len(placed))
        return output

    def parallel(self, jobs):
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {name: pool.submit(function) for name, function in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


rejoined = resistor_noise.rejoined


# ---------------------------------------------------------------- band search and gain calibration

def search_count(frequency):
    return int(np.floor(rules.expected_count(frequency, rules.SEARCH_WINDOW)))


def gain_counts(curve, levels):
    """The three GAIN_WINDOW counts at the pump's force levels, whole cntclk cycles as the logic takes them."""
    return tuple(int(np.floor(rules.expected_count(float(curve(level)), rules.GAIN_WINDOW))) for level in levels)


def bands_in_use(f_vmid):
    """Bands the logic's search picks for every N of the range, 1 MHz apart, from f(vmid) of each band."""
    chosen = set()
    for target in np.arange(RANGE_HZ[0], RANGE_HZ[1] + 0.5e6, 1e6):
        n = target / F_REF
        chosen.add(rules.search(lambda band: search_count(f_vmid(band)), rules.target_count(n)))
    return sorted(chosen)


def estimate_vmid(measured):
    """f(vmid) of any band from the bands measured there, 1/f² straight in band code between them."""
    bands = np.array(sorted(measured))
    inverse = np.array([measured[b] ** -2.0 for b in bands])

    def frequency(band):
        return float(extract._straight(band, bands, inverse) ** -0.5)
    return frequency


def lock_targets(f_mid):
    """Lock frequencies across the whole window W, widened by the search count's step, inside the range."""
    reach = WINDOW_HZ + RESOLUTION_HZ
    targets = np.concatenate((np.arange(-reach, reach, TARGET_STEP), [reach])) + f_mid
    return [t for t in targets if RANGE_HZ[0] <= t <= RANGE_HZ[1]]


# ---------------------------------------------------------------- oscillator measurements

def tuning_decks(runner, vdd, lib, jobs):
    """The loop bench's held-level oscillator deck (benches/loop/run.py) for each (name, band, levels): one
    transient a level, each from its own operating point with the filter on vctrl. The decks are written one
    after another, because each rewrites the folder's kit-cell file, and then run two at a time.
    Returns {name: frequencies in Hz}."""
    written = {name: loop.oscillator_deck(runner.folder, name, vdd, lib, band, list(levels))
               for name, band, levels in jobs}
    runner.parallel({name: (lambda name=name, path=path: runner.run_path(name, path))
                     for name, (path, _) in written.items()})
    found = {}
    for name, band, levels in jobs:
        stop = written[name][1]
        waves = [loop.measure.read_wave(runner.folder / f"{name}_{k}.txt", ("time", "v(p)", "v(n)"))
                 for k in range(len(levels))]
        try:
            found[name] = np.array([loop.level_frequency(wave, stop) for wave in waves])
        except loop.BenchError as exc:
            raise BenchError(f"{name}: {exc}") from None
    return found


def measured_tuning(runner, vdd, lib, vmid):
    """Every band in use: the lowest, centre and highest over the control range at LEVELS, the others at vmid.

    Returns (MeasuredTuning, bands in use, centre band, {band: f(vmid)} measured)."""
    probes = tuning_decks(runner, vdd, lib, [(f"probe_band{b}", b, [vmid]) for b in PROBE_BANDS])
    middles = {b: float(probes[f"probe_band{b}"][0]) for b in PROBE_BANDS}
    curves = {}
    for _ in range(4):
        use = bands_in_use(estimate_vmid(middles))
        low, high = use[0], use[-1]
        centre = use[len(use) // 2]
        full = [b for b in sorted({low, centre, high}) if b not in curves]
        point = [b for b in use if b not in middles and b not in full]
        if not full and not point:
            tuning = MeasuredTuning({b: (LEVELS, curves[b]) for b in (low, centre, high)},
                                    {b: middles[b] for b in use}, vmid, CONTROL_RANGE)
            return tuning, use, centre, middles
        found = tuning_decks(runner, vdd, lib, [(f"tuning_band{b}", b, LEVELS) for b in full]
                             + [(f"vmid_band{b}", b, [vmid]) for b in point])
        for band in full:
            curves[band] = found[f"tuning_band{band}"]
            middles[band] = float(PchipInterpolator(LEVELS, curves[band])(vmid))
        for band in point:
            middles[band] = float(found[f"vmid_band{band}"][0])
    raise BenchError("the bands in use kept changing as more bands were measured")


def oscillator_points(runner, decks, name, points, loads=()):
    """{(band, vctrl, supply): Hz} from the model's short oscillator deck, and the varactor load rows."""
    text = runner.run(name, decks.oscillator_deck(points, title=f"oscillator frequency, {name}", loads=loads))
    found = extract.frequency_points(text, deck_text.CYCLES)
    if len(found) != len(points):
        raise BenchError(f"{name}: {len(found)} of {len(points)} oscillator points")
    varactor = np.array(extract.lines_of(text, "varactor", 2))
    if len(varactor) != len(loads) or not np.all(varactor[:, 1] > 0):
        raise BenchError(f"{name}: varactor load {varactor.tolist()}")
    return found, varactor


def kick_runs(runner, decks, band, vctrl, period):
    """Kicks of +q and -q at the same phases, and the same deck unkicked: h(θ) from the crossings' shifts."""
    start = deck_text.SETTLE + 4 * period
    kicks = [start + (k * KICK_SPACING + k / KICKS) * period for k in range(KICKS)]
    stop = kicks[-1] + 5 * period

    def one(name, charge):
        runner.run(name, decks.kick_deck(band, vctrl, [(t, charge) for t in kicks], stop, f"{name}.txt"))
        return extract.read_table(runner.folder / f"{name}.txt", ("time", "v(p)", "v(n)"))

    tables = runner.parallel({"plain": lambda: one("kicks_none", 0.0), "up": lambda: one("kicks_plus", KICK_CHARGE)})
    tables["down"] = one("kicks_minus", -KICK_CHARGE)
    plain = tables["plain"]
    reference = (plain["time"], plain["v(p)"], plain["v(n)"])
    positive, phase, period = extract.kick_steps(tables["up"]["time"], tables["up"]["v(p)"], tables["up"]["v(n)"],
                                                 kicks, reference, settle=deck_text.SETTLE)
    negative, _, _ = extract.kick_steps(tables["down"]["time"], tables["down"]["v(p)"], tables["down"]["v(n)"],
                                        kicks, reference, settle=deck_text.SETTLE)
    h, even = extract.kick_sensitivity(positive, negative, period, KICK_CHARGE)
    crossings = extract.rising_crossings(plain["time"], plain["v(p)"] - plain["v(n)"])
    start_cycle = crossings[crossings < kicks[0] - period][-1]
    return dict(phase=phase, h=h, even=even, period=period, time=plain["time"], vp=plain["v(p)"], vn=plain["v(n)"],
                cycle_start=start_cycle)


def tank_noise(runner, decks, band, vctrl, holds, frequency):
    runner.parallel({
        "coil": lambda: runner.run_noise("tank_noise_coil",
                                         decks.tank_noise_deck(band, vctrl, holds, (frequency, frequency, 0), True)),
        "bare": lambda: runner.run_noise("tank_noise_bare",
                                         decks.tank_noise_deck(band, vctrl, holds, TANK_FLICKER, False))})
    white, flicker, flicker_f = [], [], None
    for index in range(len(holds)):
        coil = extract.read_table(runner.folder / f"noise_coil_{index}.txt", ("frequency", "onoise_spectrum"))
        bare = extract.read_table(runner.folder / f"noise_bare_{index}.txt", ("frequency", "onoise_spectrum"))
        white.append(coil["onoise_spectrum"][0] ** 2)
        density = bare["onoise_spectrum"] ** 2
        flicker_f = bare["frequency"]
        flicker.append(np.maximum(density - density[-1], 0.0))
    return np.array(white), flicker_f, np.array(flicker)


def oscillator_slow(runner, decks, band, vctrl, grid):
    """The tank's slow noise: the sensitivities of f to the tail current and to each varactor tap (held steps,
    times their nodes' `.noise`, signs kept, from benches/model/slow_noise.py. The sinusoid that checks the
    tail's step is run by the char_slow_noise bench, not here (about 290 CPU-s a corner). Its S_df (Hz²/Hz on the grid) enters the oscillator's free-running S_φ as S_df/f², a source of its own."""
    try:
        return slow_noise.measure(runner, decks, band, vctrl, grid, sine=False)
    except slow_noise.SlowNoiseError as exc:
        raise BenchError(f"slow noise: {exc}") from None


# ---------------------------------------------------------------- other measurements

def pump_spectra(folder):
    spectra = {}
    for state in ("idle", "up", "both"):
        table = extract.read_table(Path(folder) / f"pump_noise_{state}.txt", ("frequency", "onoise_spectrum"))
        spectra[state] = table["onoise_spectrum"] ** 2
    return table["frequency"], spectra


def filter_values(runner, decks):
    runner.run_noise("filter", decks.filter_deck(FILTER_AC, NOISE_SWEEP))
    ac = extract.read_table(runner.folder / "filter_ac.txt", ("frequency", "v(vcp)", "v(vctrl)"))
    network, misfit = extract.fit_filter(ac["frequency"].real, ac["v(vcp)"], ac["v(vctrl)"], FILTER_GUESS)
    table = extract.read_table(runner.folder / "filter_noise.txt", ("frequency", "onoise_spectrum"))
    return network, misfit, table["frequency"], table["onoise_spectrum"] ** 2


def detector_widths(runner, decks):
    text = runner.run("detector", decks.detector_deck())
    (up, dn), = extract.lines_of(text, "detector", 2)
    if not (0 < dn < up < 5e-9):
        raise BenchError(f"detector widths up {up}, dn {dn}")
    return up, dn


def force_levels(runner, vdd, lib):
    """The pump's three force levels, by the loop bench's own measurement."""
    runs = loop.Runs(runner.folder)
    try:
        levels = loop.force_levels(runs, vdd, lib)
    except loop.BenchError as exc:
        raise BenchError(str(exc)) from None
    finally:
        runner.cpu["force_levels"] = sum(runs.cpu.values())
    return levels


# ---------------------------------------------------------------- block edges

def read_waves(folder, table, nets):
    nets = sorted(nets)
    waves, axis = {}, None
    for k in range(0, len(nets), 40):
        names = nets[k:k + 40]
        found = extract.read_table(Path(folder) / f"{table}_{k // 40}.txt", ["time"] + [f"v({n})" for n in names])
        axis = found["time"]
        waves.update({n: found[f"v({n})"] for n in names})
    return axis, waves


def operating_point_failed(text):
    """Whether ngspice gave up on the operating point: gmin and source stepping both failed."""
    return "source stepping failed" in text.lower()


def edge_noise(runner, decks, cells, name, body, blocks, specs, stop, settle, supplies=("vdd", "0"), drop=None,
               options=(".option method=trap",)):
    """Timing PSD (s²/Hz on NOISE_GRID) of each traced edge: specs = {label: (output net, rising, rate,
    stops, last edge before)}. blocks: the instances flattened. Returns ({label: PSD}, {label: path})."""
    flat = edges.Flat()
    for instance in blocks:
        words = next(line for line in body if line.split()[0] == instance).split()
        edges.flatten(cells, words, flat=flat)
    if drop:
        flat = edges.without_drivers(flat, *drop)
    saved = flat.nets - set(supplies)
    for option in options:
        text = runner.run(f"{name}_edges", decks.edge_deck(f"{name} edges", body, set(blocks), flat, saved, stop,
                                                           EDGE_STEP, name, option))
        if not operating_point_failed(text):
            break
    else:
        raise BenchError(f"{name}: no operating point with any of {len(options)} option sets")
    axis, waves = read_waves(runner.folder, name, saved)
    found = edges.Waves(axis, waves, decks.vdd, start=settle)
    points, owner = [], []
    for label, (output, rising, _, stops, before) in specs.items():
        if output not in found.switching:
            raise BenchError(f"{name}: {output} does not switch after {settle * 1e9:.1f} ns")
        times = edges.crossings(found.time, found.waves[output], found.level(output), rising)
        times = times[times < before]
        if not times.size:
            raise BenchError(f"{name}: no {'rising' if rising else 'falling'} edge of {output} after "
                             f"{settle * 1e9:.1f} ns")
        path = edges.trace(flat.devices, found, output, rising, float(times[-1]), set(stops), supplies=supplies)
        points += path
        owner += [label] * len(path)
    held = sorted(found.switching)
    values = [found.values(point.time, held) for point in points]
    output = runner.run_noise(f"{name}_noise", decks.edge_noise_deck(f"{name} edge noise", body, set(blocks), flat,
                                                                    held, points, values, EDGE_SWEEP,
                                                                    f"{name}_noise"))
    admittance = {}
    for index, source, cap, conductance in extract.lines_of(output, "edge_cap", 4):
        admittance.setdefault(int(index), []).append((cap, conductance))
    psd = {label: np.zeros_like(NOISE_GRID) for label in specs}
    paths = {label: [] for label in specs}
    for index, (point, label) in enumerate(zip(points, owner)):
        table = extract.read_table(runner.folder / f"{name}_noise_{index}.txt", ("frequency", "onoise_spectrum"))
        share = edges.node_psd(table["frequency"], table["onoise_spectrum"], admittance.get(index, []), point,
                               specs[label][2], NOISE_GRID)
        psd[label] += share
        paths[label].append((point.net, float(np.sqrt(np.sum(np.diff(NOISE_GRID) * share[:-1])))))
    return psd, paths


def block_edges(runner, decks, cells, band, vctrl, period):
    """The detector's UP and DN edges, the retimed fb path (D1's I latch, its converter, the counter's retiming)
    and the fabric clock (D1's Q latch and the output buffer), each as a timing PSD."""
    pfd, pfd_paths = edge_noise(runner, decks, cells, "pfd", decks.detector_body(), ["xpfd"], {
        "up": ("up", True, F_REF, {"ref", "fb", "en"}, 16e-9),
        "dn": ("dn", True, F_REF, {"ref", "fb", "en"}, 17.5e-9)}, 23e-9, 4e-9)
    divider, divider_paths = edge_noise(runner, decks, cells, "divider", decks.divider_body(band, vctrl),
                                        ["xpre", "xout"], {
        "d1": ("d1", True, F_REF, {"p", "n"}, DIVIDER_STOP - 0.3e-9),
        "fabric": ("fabric", True, 0.5 / period, {"p", "n"}, DIVIDER_STOP - 0.3e-9)}, DIVIDER_STOP, DIVIDER_SETTLE,
                                        options=DIVIDER_OPTIONS)
    counter_body = decks.counter_body(period)
    ports = next(line for line in counter_body if line.startswith("xcnt ")).split()[1:-1]
    counter, counter_paths = edge_noise(
        runner, decks, cells, "counter", counter_body, ["xcnt"],
        {"fb": ("fb", True, F_REF, set(ports) - {"fb"}, COUNTER_STOP)}, COUNTER_STOP, 0.3e-9,
        drop=(f"xcnt{edges.SEPARATOR}{deck_text.RAW_NET}", f"xcnt{edges.SEPARATOR}{deck_text.RAW_DRIVER}{edges.SEPARATOR}"))
    spectra = {"pfd": pfd["up"] + pfd["dn"], "dividers": divider["d1"] + counter["fb"],
               "output_buffer": divider["fabric"]}
    paths = {"pfd": pfd_paths["up"] + pfd_paths["dn"], "dividers": divider_paths["d1"] + counter_paths["fb"],
             "output_buffer": divider_paths["fabric"]}
    return spectra, paths


def loglog(f, x, y):
    return np.exp(np.interp(np.log(f), np.log(x), np.log(np.maximum(y, 1e-300))))


# ---------------------------------------------------------------- main

def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")
    decks = deck_text.Decks(header, netlist, vdd)
    runner = Runner(folder, netlist)
    lib = loop.library()
    cells = edges.cells_of(deck_text.KIT_CELLS.read_text(), Path(netlist).read_text(),
                           *(path.read_text() for path in loop.TOP))

    # force levels, filter, detector
    first = runner.parallel({"levels": lambda: force_levels(runner, vdd, lib),
                             "filter": lambda: filter_values(runner, decks),
                             "detector": lambda: detector_widths(runner, decks)})
    detector_up, detector_dn = first["detector"]
    levels = first["levels"]
    vmid = round(levels[1], 5)
    network, misfit, filter_f, filter_noise = first["filter"]
    ends = CONTROL_RANGE

    # the measured tuning of every band in use
    tuning, use, centre, middles = measured_tuning(runner, vdd, lib, vmid)
    period = 1 / float(tuning.frequency(centre, vmid))

    # pushing and varactor load, the kicks
    second = runner.parallel({
        "points": lambda: oscillator_points(runner, decks, "pushing",
                                            [(centre, vmid, vdd), (centre, vmid, vdd + PUSH_STEP)],
                                            loads=list(LOAD_LEVELS)),
        "kicks": lambda: kick_runs(runner, decks, centre, vmid, period)})
    found, varactor = second["points"]
    kicks = second["kicks"]
    pushing = (found[(centre, round(vmid, 5), round(vdd + PUSH_STEP, 5))]
               - found[(centre, round(vmid, 5), round(vdd, 5))]) / PUSH_STEP
    load = PchipInterpolator(varactor[:, 0], varactor[:, 1])

    # the code the logic takes at every lock point of every band in use
    lock = []
    for band in use:
        curve = tuning.curve(band)
        counts = gain_counts(curve, levels)
        f_mid = float(tuning.frequency(band, vmid))
        for target in lock_targets(f_mid):
            aim = rules.target_count(target / F_REF)
            lock.append(dict(band=band, target=target, counts=counts, code=rules.gain_code(counts, aim),
                             reaches=rules.reaches(counts, aim), offset=target - f_mid))
    unreached = [row for row in lock if not row["reaches"]]
    centre_f = float(tuning.frequency(centre, vmid))
    centre_code = rules.gain_code(gain_counts(tuning.curve(centre), levels), rules.target_count(centre_f / F_REF))
    codes = sorted({row["code"] for row in lock} | {centre_code})
    measured_codes = sorted({codes[0], centre_code, codes[-1]})
    centre_lock = float(tuning.vctrl_for(centre, centre_f))

    # pump currents at those codes, pump noise, tank noise at the cycle's bias points, block edges
    holds = list(zip(*extract.cycle_samples(kicks["time"], kicks["vp"], kicks["vn"], kicks["cycle_start"],
                                            kicks["period"], kicks["phase"])))
    third = runner.parallel({
        "pump": lambda: runner.run_noise("pump", decks.pump_deck(measured_codes, vmid, centre_code, ends,
                                                                 noise=(centre_lock, NOISE_SWEEP))),
        "tank": lambda: tank_noise(runner, decks, centre, vmid, holds[::NOISE_EVERY], 1 / kicks["period"])})
    blocks, block_paths = block_edges(runner, decks, cells, centre, vmid, period)
    slow = oscillator_slow(runner, decks, centre, vmid, NOISE_GRID)
    pump_f, pump_noise = pump_spectra(folder)
    (dn_on,), = extract.lines_of(third["pump"], "pump_dn", 1)
    currents = extract.PumpCurrents(folder, measured_codes, centre_code, vmid, ends, dn_on)

    # the held tank's noise at every other kick phase, spread to all of them round the cycle
    white, flicker_f, flicker = third["tank"]
    sampled = kicks["phase"][::NOISE_EVERY]
    white = np.interp(kicks["phase"], sampled, white, period=2 * np.pi)
    flicker = np.array([np.interp(kicks["phase"], sampled, column, period=2 * np.pi) for column in flicker.T]).T

    # the model at every lock point, and at the drift allowance about it with its code
    def point_at(band, code, n, vctrl):
        up, dn, bleed = currents(code, vctrl)
        point = LockPoint(up, float(tuning.gain(band, vctrl)), n,
                          Filter(network.c1, network.r1, network.c2, network.r3, network.c3, float(load(vctrl))))
        return point, up, dn, bleed

    rows = []
    for entry in lock:
        for drift in np.linspace(-DRIFT_HZ, DRIFT_HZ, DRIFT_STEPS):
            row = dict(entry, drift=drift)
            try:
                vctrl = tuning.vctrl_for(entry["band"], entry["target"] + drift)
            except ValueError:
                rows.append(dict(row, outside=True))
                continue
            point, up, dn, bleed = point_at(entry["band"], entry["code"], entry["target"] / F_REF, vctrl)
            rows.append(dict(row, outside=False, vctrl=vctrl, up=up, dn=dn, bleed=bleed, kvco=point.k_vco,
                             point=point, bw=point.bandwidth(), pm=point.phase_margin()))
    inside = [row for row in rows if not row["outside"]]
    if not inside:
        raise BenchError("no lock point inside the control range")

    # noise by source at the centre band's lock point, then through every lock point's transfer
    sensitivity = noise.Sensitivity(kicks["phase"], kicks["h"], white, flicker_f, flicker)
    free_white = sensitivity.free_running(NOISE_GRID)
    free_slow = np.asarray(slow.total, float) / NOISE_GRID ** 2
    up_c, dn_c, bleed_c = currents(centre_code, centre_lock)
    up_width = (bleed_c / F_REF + dn_c * detector_dn) / up_c
    pump_current = noise.pump_psd(pump_f, pump_noise["idle"], pump_noise["up"], pump_noise["both"],
                                  up_width * F_REF, detector_dn * F_REF)
    n_int, frac = rules.n_code(centre_f / F_REF)
    centre_point, _, _, _ = point_at(centre, centre_code, 25 + n_int + frac / 2 ** 20, centre_lock)
    modulator_f, modulator_s, _ = noise.modulator_noise(
        centre_point.filter, tuning.curve(centre), up_c, n_int, frac, reset_delay=detector_dn,
        bleed_ratio=bleed_c / up_c, mismatch=dn_c / up_c - 1, vctrl=centre_lock, periods=MODULATOR_PERIODS,
        settle=MODULATOR_SETTLE, segment=MODULATOR_SEGMENT)
    # the modulator's noise at the divider: the bit-true run, and the closed form below its third Welch bin
    resolved = modulator_f[MODULATOR_BINS - 1]
    from_run = loglog(NOISE_GRID, modulator_f, modulator_s) / np.maximum(
        noise.through_reference(centre_point, NOISE_GRID, 1.0), 1e-300)
    divider_q = np.where(NOISE_GRID < resolved, noise.modulator_closed_form(NOISE_GRID, centre_point.n), from_run)

    reference_psd = noise.reference_psd(NOISE_GRID)
    supply_psd = np.full(NOISE_GRID.shape, noise.SUPPLY_NOISE ** 2)
    filter_psd = loglog(NOISE_GRID, filter_f, filter_noise)
    pump_psd = loglog(NOISE_GRID, pump_f, pump_current)

    def sources(point):
        carrier = 2 * np.pi * point.n * F_REF
        closed = np.abs(point.closed_loop(NOISE_GRID)) ** 2
        error = np.abs(point.error(NOISE_GRID)) ** 2
        to_reference = point.n ** 2 * closed
        control = (point.k_vco / NOISE_GRID) ** 2 * error
        parts = {
            "oscillator_white": free_white * error,
            "modulator": divider_q * to_reference,
            "pump": pump_psd * (2 * np.pi / point.i_cp) ** 2 * to_reference,
            "filter": filter_psd * control,
            "pfd": (2 * np.pi * F_REF) ** 2 * blocks["pfd"] * to_reference,
            "dividers": (2 * np.pi * F_REF) ** 2 * blocks["dividers"] * to_reference,
            # D1 and the buffer drive the fabric clock outside the loop: their timing adds as it is
            "output_buffer": carrier ** 2 * blocks["output_buffer"],
            "reference": reference_psd * to_reference,
            "supply": supply_psd * (pushing / NOISE_GRID) ** 2 * error,
            "oscillator_slow": free_slow * error,
        }
        return {name: parts[name] for name in SOURCES}

    def jitter_of(point):
        parts = sources(point)
        carrier = point.n * F_REF
        each = {name: noise.integrated_jitter(NOISE_GRID, s, carrier) for name, s in parts.items()}
        return noise.integrated_jitter(NOISE_GRID, sum(parts.values()), carrier), each, parts

    for row in inside:
        row["jitter"], row["jitter_by_source"], _ = jitter_of(row["point"])
    worst = max(inside, key=lambda row: row["jitter"])
    centre_total, centre_each, centre_parts = jitter_of(centre_point)
    lowest = min(inside, key=lambda row: row["bw"])
    highest = max(inside, key=lambda row: row["bw"])
    margin = min(inside, key=lambda row: row["pm"])

    # report
    estimate = "(estimate from simulated sensitivities and device noise)"
    print(f"# model at corner {corner}: blocks measured in this run (schematic), the loop from the model")
    print(f"# filter from the lpf AC run: C1 {network.c1 * 1e12:.2f} pF, R1 {network.r1 / 1e3:.2f} kOhm, "
          f"C2 {network.c2 * 1e12:.3f} pF, R3 {network.r3 / 1e3:.2f} kOhm, C3 {network.c3 * 1e12:.3f} pF "
          f"(fit within {100 * misfit:.2f}%)")
    print(f"# force levels {levels[0]:.4f} / {levels[1]:.4f} / {levels[2]:.4f} V (the loop bench's own "
          f"measurement); detector widths up {detector_up * 1e12:.0f} ps, dn {detector_dn * 1e12:.0f} ps at a "
          f"1.2 ns lag; pushing {pushing / 1e6:.2f} MHz/V and the varactor load at rest (band {centre}, the short "
          f"oscillator deck)")
    print(f"# tuning: the loop bench's held-level oscillator deck (each level its own transient with the filter on "
          f"vctrl), bands {sorted(tuning.curves)} at {len(LEVELS)} levels 0.05 V apart, PCHIP; "
          f"the other bands in use at vmid, with their measured neighbours' varactor part")
    for band in sorted(tuning.curves):
        print(f"# band {band} f(v) MHz: " + " ".join(f"{v:.2f}:{float(tuning.frequency(band, v)) / 1e6:.2f}"
                                                    for v in LEVELS))
        print(f"# band {band} K_vco MHz/V: " + " ".join(f"{v:.2f}:{float(tuning.gain(band, v)) / 1e6:.1f}"
                                                       for v in LEVELS))
    print(f"# f(vmid) measured: " + ", ".join(f"b{b} {f / 1e9:.5f} GHz" for b, f in sorted(middles.items())))
    print(f"# bands in use {use}; lock points across f(vmid) +- (W {WINDOW_HZ / 1e6:.1f} + "
          f"{RESOLUTION_HZ / 1e6:.3f} MHz) inside the range, each with the code rules.gain_code gives from the three "
          f"counts at the force levels, and each at {DRIFT_STEPS} drifts across +-D {DRIFT_HZ / 1e6:.0f} MHz with "
          f"that code")
    print(f"# lock points the logic's counts can't reach (cal_fail): {len(unreached)}")
    print("# band code target_offset_mhz drift_mhz vctrl_v kvco_mhz_v icp_ua cvar_pf bw_mhz pm_deg "
          "jitter_ps(estimate)")
    for row in rows:
        head = f"# {row['band']} {row['code']} {row['offset'] / 1e6:+.1f} {row['drift'] / 1e6:+.1f}"
        if row["outside"]:
            print(f"{head} outside the control range")
            continue
        print(f"{head} {row['vctrl']:.3f} {row['kvco'] / 1e6:.1f} {row['up'] * 1e6:.1f} "
              f"{float(load(row['vctrl'])) * 1e12:.2f} {row['bw'] / 1e6:.3f} {row['pm']:.1f} "
              f"{row['jitter'] * 1e12:.3f}")
    for name, row in (("bw_min", lowest), ("bw_max", highest), ("pm_min", margin)):
        print(f"# {name} at band {row['band']}, code {row['code']}, lock point {row['offset'] / 1e6:+.1f} MHz "
              f"from f(vmid), drift {row['drift'] / 1e6:+.1f} MHz: vctrl {row['vctrl']:.3f} V, K_vco "
              f"{row['kvco'] / 1e6:.1f} MHz/V, I_cp {row['up'] * 1e6:.1f} uA")
    print(f"# impulse sensitivity from kicks of +-{KICK_CHARGE * 1e15:.0f} fC against an unkicked run of the same "
          f"deck: h_rms {sensitivity.rms():.3e} rad/C, h_dc {sensitivity.dc():.3e} rad/C; the kicks' even part "
          f"{np.sqrt(np.mean(kicks['even'] ** 2)):.2e} rad rms")
    print(f"# kit resistors' thermal noise: every noise deck (filter, pump, held tank, block edges) has "
          f"4kT/R beside each xhigh_po body, added by benches/model/resistor_noise.py ({runner.resistors} in the "
          f"largest deck)")
    how = {
        "oscillator_white": "held-tank .noise at the kick phases through h(theta) from the kick runs",
        "oscillator_slow": "tail and tap sensitivities times their nodes' .noise (benches/model/slow_noise.py)",
        "modulator": f"bit-true MASH through the time-domain loop, {MODULATOR_PERIODS} periods, above "
                     f"{resolved / 1e3:.1f} kHz; the closed form of the LSB dither's walk and the shaped "
                     f"quantisation below",
        "pump": ".noise of cp with bias in three states, averaged over the cycle",
        "filter": ".noise of lpf at vctrl",
        "pfd": "UP and DN edges: .noise of each switching node held at its crossing over its slope, at f_ref",
        "dividers": "the retimed fb edge (D1 I latch, its converter, the counter's retiming) as for the PFD, "
                    "at f_ref; D2, the phases, the mux and the count are retimed out",
        "output_buffer": "the fabric clock's edge (D1 Q latch, output buffer) as for the PFD, at f_vco/2, "
                         "outside the loop",
        "reference": "-140 dBc/Hz at 10 kHz to a -155 dBc/Hz floor",
        "supply": "100 nV/sqrt(Hz) on vdd through the pushing",
    }
    for name in SOURCES:
        print(f"# jitter {name} {worst['jitter_by_source'][name] * 1e12:.3f} ps at the worst lock point, "
              f"{centre_each[name] * 1e12:.3f} ps at band {centre} vmid {estimate}: {how[name]}")
    print(f"# slow noise (band {centre}, vmid): tail {slow.tail / 1e9:+.2f} MHz/mA at {slow.tail_current * 1e3:.2f} "
          f"mA, taps " + ", ".join(f"{tap} {value / 1e6:+.1f} MHz/V" for tap, value in slow.taps.items())
          + f", K_vco {slow.k_vco / 1e6:.1f} MHz/V (the sinusoid's check of the tail step is in the "
          f"char_slow_noise bench); S_df " + ", ".join(
              f"{np.interp(f, NOISE_GRID, slow.total):.3g} Hz^2/Hz at {f:.0e} Hz" for f in (1e4, 1e5, 1e6))
          + f" {estimate}")
    for name, nodes in block_paths.items():
        print(f"# {name} edge nodes (fs rms each): " + ", ".join(f"{net} {value * 1e15:.0f}" for net, value in nodes))
    for offset in (1e4, 1e5, 1e6, 1e7):
        level = {name: noise.dbc(np.interp(offset, NOISE_GRID, s)) for name, s in centre_parts.items()}
        print(f"# L({offset:.0e} Hz) dBc/Hz {estimate}: " + ", ".join(f"{k} {v:.1f}" for k, v in level.items()))
    print(f"# worst jitter at band {worst['band']}, lock point {worst['offset'] / 1e6:+.1f} MHz, drift "
          f"{worst['drift'] / 1e6:+.1f} MHz; at band {centre} vmid {centre_total * 1e12:.3f} ps {estimate}")
    print(f"# cpu of ngspice runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in runner.cpu.items()))

    figures = {
        "bw_min_mhz": lowest["bw"] / 1e6,
        "bw_max_mhz": highest["bw"] / 1e6,
        "pm_min_deg": margin["pm"],
        "jitter_ps": worst["jitter"] * 1e12,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in worst["jitter_by_source"].items()},
        "lock_points_outside": sum(row["outside"] for row in rows),
        "lock_points_unreached": len(unreached),
        "bands_in_use": len(use),
        "kvco_min_mhz_v": min(row["kvco"] for row in inside) / 1e6,
        "kvco_max_mhz_v": max(row["kvco"] for row in inside) / 1e6,
        "icode_min": codes[0],
        "icode_max": codes[-1],
        "varactor_pf": float(load(vmid)) * 1e12,
        "reset_delay_ps": detector_dn * 1e12,
        "pushing_mhz_v": pushing / 1e6,
        "h_dc_rad_per_c": sensitivity.dc(),
        "cpu_ngspice_s": sum(runner.cpu.values()),
        "cpu_model_s": time.process_time() - started,
    }
    print("# jitter_ps and jitter_*_ps are estimates from simulated sensitivities and device noise: ngspice has no "
          "periodic noise analysis and its devices are silent in transient")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    record = {"corner": corner, "vmid": vmid, "force_levels": levels, "filter": network.__dict__, "bands": use,
              "codes": codes, "pushing": pushing, "reset_delay": detector_dn,
              "tuning": {b: [float(f) for f in tuning.frequency(b, LEVELS)] for b in sorted(tuning.curves)},
              "levels": LEVELS.tolist(), "middles": middles}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, default=float))
    free = free_white + free_slow
    plot(centre_parts, free, folder / f"phase_noise_{corner}.png", corner, centre, centre_total)
    docs = os.environ.get("MODEL_DOCS")
    if docs:
        plot(centre_parts, free, Path(docs) / "plots" / f"phase_noise_{corner}.png", corner, centre, centre_total)


def plot(parts, free, path, corner, band, total):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, s in parts.items():
        ax.semilogx(NOISE_GRID, noise.dbc(np.maximum(s, 1e-30)), lw=1.2, label=name.replace("_", " "))
    ax.semilogx(NOISE_GRID, noise.dbc(sum(parts.values())), "k", lw=1.8, label="total")
    ax.semilogx(NOISE_GRID, noise.dbc(free), "k:", lw=0.8, label="oscillator, free-running")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-180, -60)
    ax.grid(alpha=0.3, which="both")
    ax.set_title(f"phase noise by source, {corner}, band {band}: {total * 1e12:.2f} ps rms "
                 f"(estimate; benches/model/run.py)", fontsize=8)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, deck_text.parts.NetlistError, edges.EdgeError,
            resistor_noise.ResistorNoiseError, OSError, ValueError, KeyError, RuntimeError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
