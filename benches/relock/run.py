#!/usr/bin/env python3
"""Relock bench: leakage and restart error measured on transistors at this corner, then the model's relock.

The row holds at 125 C, where the filter leaks most. The pump is cut in standby, so whatever the pump, filter
and the oscillator's varactors leak moves vctrl for the whole standby; on wake the loop must pull that frequency
error back as well as the restart's phase error. Both are taken in the direction that hurts, and the model's
discrete-time loop (model/timedomain.py) runs the standby and the wake at nominal gain and at gain x0.75.
"""
from __future__ import annotations

import copy
import importlib.util
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from model.mash import Mash111  # noqa: E402
from model.network import Filter  # noqa: E402
from model.timedomain import Loop  # noqa: E402
from model.vco import Tuning  # noqa: E402


def _load(name, relative):
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


decks = _load("model_decks", "benches/model/decks.py")
extract = _load("model_extract", "benches/model/extract.py")
rules = _load("logic_rules", "benches/logic/rules.py")
runner = _load("gate_deck", "benches/gate/deck.py")

# the wake case of design review U1: N = 25.35, the bottom of the range
F_REF = 100e6
N_TARGET = 25.35
LOOP_GAIN = 133e-6 * 75e6            # I_cp·K_vco of the loop design, A·Hz/V
GAINS = (1.0, 0.75)
BLEED = 0.12

# sequence
STANDBY = 100e-6
HOLD = 100e-9                        # dividers held at least this long after the wake request
LOCK_PERIODS = 1500                  # settling before the standby
LAG_WINDOW = 300                     # last periods of the lock, averaged for the lock lag
LOCK_SPREAD = 10e-12                 # corrected error spread allowed in that window
RELOCK_PERIODS = 600
THRESHOLD = 50e-12

# transistor runs
PROBE_BANDS = (8, 18)
FIT_OFFSETS = (-0.15, 0.0, 0.15)     # V about the lock estimate
CONTROL_RANGE = (0.3, 1.4)
LEAK_STEP = 0.05
FILTER_AC = (1e4, 1e9, 10)
NOISE_SWEEP = (1e3, 1e9, 2)
FILTER_GUESS = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12)


class BenchError(RuntimeError):
    """A simulation or measurement that could not run, or a result that can't be used."""


# ---------------------------------------------------------------- measurements (tested)

def corrected_errors(edges, references, counts, n, lag, period=1 / F_REF):
    """Oscillator phase error at each fb edge with the modulator's pattern removed (design review R4).

    edges: absolute fb edge times; references: the reference edge each should follow; counts: VCO cycles of
    the period that starts at each edge, so edge k is due T_vco·sum(counts[:k] - n) after its reference plus
    the lock lag."""
    edges, references = np.asarray(edges, float), np.asarray(references, float)
    counts = np.asarray(counts, float)
    if not (len(edges) == len(references) and len(counts) >= len(edges) - 1 and len(edges) > 0):
        raise BenchError(f"{len(edges)} fb edges, {len(references)} reference edges, {len(counts)} counts")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(references)) and np.all(np.isfinite(counts))):
        raise BenchError("an fb edge, reference edge or count that is not a number")
    pattern = np.concatenate(([0.0], np.cumsum(counts[:len(edges) - 1] - n))) * period / n
    return edges - references - lag - pattern


def settling_time(times, errors, threshold=THRESHOLD):
    """Time of the first edge from which every later corrected error stays under the threshold."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if len(times) == 0 or len(times) != len(errors):
        raise BenchError(f"{len(times)} edge times against {len(errors)} errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise BenchError("an edge time or error that is not a number")
    if np.any(np.diff(times) <= 0):
        raise BenchError("edge times do not increase")
    outside = np.nonzero(np.abs(errors) >= threshold)[0]
    if len(outside) == 0:
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise BenchError(f"the error is still {errors[-1] * 1e12:.1f} ps at the run's last edge")
    return float(times[outside[-1] + 1])


def worst(cases):
    """The largest of (value, label) pairs; the first of equal values wins."""
    cases = list(cases)
    if not cases:
        raise BenchError("no case to judge")
    found = cases[0]
    for case in cases[1:]:
        if not math.isfinite(case[0]):
            raise BenchError(f"case {case[1]} gave {case[0]}")
        if case[0] > found[0]:
            found = case
    if not math.isfinite(found[0]):
        raise BenchError(f"case {found[1]} gave {found[0]}")
    return found


def largest_leak(voltages, currents, span=CONTROL_RANGE):
    """(voltage, current) of the largest leakage magnitude inside the control range."""
    voltages, currents = np.asarray(voltages, float), np.asarray(currents, float)
    if len(voltages) == 0 or len(voltages) != len(currents):
        raise BenchError(f"{len(voltages)} voltages against {len(currents)} currents")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(currents))):
        raise BenchError("a leakage point that is not a number")
    inside = (voltages >= span[0] - 1e-9) & (voltages <= span[1] + 1e-9)
    if not np.any(inside):
        raise BenchError("no leakage point inside the control range")
    index = np.nonzero(inside)[0][np.argmax(np.abs(currents[inside]))]
    return float(voltages[index]), float(currents[index])


# ---------------------------------------------------------------- transistor runs

class Runs:
    """ngspice runs in the bench's folder, two at most at once, with the CPU time of each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        try:
            output, cpu = runner.ngspice(path)
        except runner.BenchError as error:
            raise BenchError(str(error)) from None
        self.cpu[name] = cpu
        return output

    def parallel(self, jobs):
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(job) for name, job in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


def frequencies(runs, text_of, name, points, loads=()):
    """{(band, vctrl): Hz} at the points, and the oscillator's load on vctrl at each of `loads` (farads)."""
    text = runs.run(name, text_of.oscillator_deck(points, title=f"oscillator frequency, {name}", loads=loads))
    found = extract.frequency_points(text, decks.CYCLES)
    if len(found) != len(points):
        raise BenchError(f"{name}: {len(found)} of {len(points)} oscillator points")
    tuning = {(band, vctrl): f for (band, vctrl, _), f in found.items()}
    if not loads:
        return tuning
    varactor = np.array(extract.lines_of(text, "varactor", 2))
    if len(varactor) != len(loads) or not np.all(varactor[:, 1] > 0):
        raise BenchError(f"{name}: varactor load {varactor.tolist()}")
    return tuning, varactor


def leakage_deck(text_of, band, icode):
    """Pump cut, filter and parked oscillator on one held vcp: the current the network draws, swept over the
    control range. In standby the detector is held in reset, so up and dn are low."""
    lib = text_of.library
    used = ["ib_cp", "ib_vco"] + (["tref"] if "tref" in lib.ports("vco") else [])
    body = ["* bias, pump, filter and the parked oscillator on vctrl"]
    body += lib.bias(used)
    body += [lib.place("xcp", "cp", vss="0", out="vcp", ib="ib_cp"),
             lib.place("xlpf", "lpf", vss="0"),
             lib.place("xvco", "vco", vss="0", ib="ib_vco"),
             lib.place("xcoil", "coil", vss="0"),
             "vhold vcp 0 0.85"]
    named = {"en": 0, "force": 0, "force_low": 0, "force_high": 0, "pd": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1}
    named |= {f"i{k}": (icode >> k) & 1 for k in range(5)} | {f"b{k}": (band >> k) & 1 for k in range(5)}
    body += text_of.driven(named)
    low, high = CONTROL_RANGE
    control = [f"dc vhold {low:.3f} {high:.3f} {LEAK_STEP:.3f}", "wrdata leakage.txt i(vhold)"]
    return text_of.deck("leakage into the filter with the pump cut", body, control)


def detector_deck(text_of, vdd, lag=1.2e-9):
    """PFD with fb lagging the reference, loaded by the pump: UP and DN widths in the second period. DN's
    width is the reset delay."""
    lib = text_of.library
    edge, period = 5e-9, 10e-9
    body = ["* reference and feedback through kit inverters",
            f"vrefsrc refsrc 0 pulse({vdd} 0 {edge:.3e} 50p 50p {period / 2 - 50e-12:.4e} {period:.3e})",
            f"xref refsrc 0 0 vdd vdd ref {decks.INVERTER}",
            f"vfbsrc fbsrc 0 pulse({vdd} 0 {edge + lag:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.3e})",
            f"xfb fbsrc 0 0 vdd vdd fb {decks.INVERTER}",
            lib.place("xpfd", "pfd", vss="0"),
            "* the pump as the load, its output held",
            *lib.bias(["ib_cp"]),
            lib.place("xcp", "cp", vss="0", out="vcp", ib="ib_cp"),
            "vhold vcp 0 0.85",
            f"xlock updn 0 0 vdd vdd updnb {decks.INVERTER}"]
    body += text_of.driven({"en": 1, "force": 0, "force_low": 0, "force_high": 0, "pd": 0} | {f"i{k}": (13 >> k) & 1 for k in range(5)})
    start = edge + period - 2e-9
    half = vdd / 2
    # Stop 7 ns after an edge: the model bench's deck, stopping at 23 ns, collapsed its last step at 125 C.
    control = [f"tran 2p {edge + period + 7e-9:.4e} 0 20p",
               f"meas tran up_width trig v(up) val={half} td={start:.4e} rise=1 targ v(up) val={half} "
               f"td={start:.4e} fall=1",
               f"meas tran dn_width trig v(dn) val={half} td={start:.4e} rise=1 targ v(dn) val={half} "
               f"td={start:.4e} fall=1",
               "echo detector $&up_width $&dn_width"]
    return text_of.deck("detector pulse widths", body, control)


def measure_blocks(runs, text_of, vdd):
    """Tuning of the band the search picks for N_TARGET, K_vco, varactor load, filter, detector reset delay and
    the leakage, all at this corner."""
    vmid = 0.85
    probes = frequencies(runs, text_of, "probes", [(band, vmid, vdd) for band in PROBE_BANDS])
    bands = np.array(PROBE_BANDS, float)
    inverse = np.array([1 / probes[(band, vmid)] ** 2 for band in PROBE_BANDS])
    slope = (inverse[1] - inverse[0]) / (bands[1] - bands[0])

    def estimate(band):
        return 1 / math.sqrt(inverse[0] + slope * (band - bands[0]))

    band = rules.search(lambda b: int(rules.expected_count(estimate(b), rules.SEARCH_WINDOW)),
                        rules.target_count(N_TARGET))
    target = N_TARGET * F_REF
    guess = min(max(vmid + (target - estimate(band)) / 75e6, CONTROL_RANGE[0] + 0.15), CONTROL_RANGE[1] - 0.15)
    points = [(band, round(guess + offset, 4), vdd) for offset in FIT_OFFSETS]

    def filter_values():
        runs.run("filter", text_of.filter_deck(FILTER_AC, NOISE_SWEEP))
        ac = extract.read_table(runs.folder / "filter_ac.txt", ("frequency", "v(vcp)", "v(vctrl)"))
        network, _ = extract.fit_filter(ac["frequency"].real, ac["v(vcp)"], ac["v(vctrl)"], FILTER_GUESS)
        return network

    def detector():
        (up, dn), = extract.lines_of(runs.run("detector", detector_deck(text_of, vdd)), "detector", 2)
        if not 0 < dn < up < 5e-9:
            raise BenchError(f"detector widths up {up}, dn {dn}")
        return dn

    def leakage(icode):
        runs.run("leakage", leakage_deck(text_of, band, icode))
        table = extract.read_table(runs.folder / "leakage.txt", ("v-sweep", "i(vhold)"))
        return table["v-sweep"], table["i(vhold)"]

    found = runs.parallel({"fit": lambda: frequencies(runs, text_of, "tuning", points,
                                                      loads=[v for _, v, _ in points]),
                           "filter": filter_values})
    fitted, varactor = found["fit"]
    rows = [(band, v, f) for (_, v), f in fitted.items()]
    tuning = Tuning.from_points(rows, vmid=vmid, control_range=CONTROL_RANGE)
    vlock = tuning.vctrl_for(band, target)
    k_vco = float(tuning.gain(band, vlock))
    if not 20e6 < k_vco < 300e6:
        raise BenchError(f"K_vco {k_vco / 1e6:.1f} MHz/V at {vlock:.3f} V")
    # the pump code that gain calibration would choose at this K_vco
    icode = int(min(max(round(rules.ideal_code(k_vco)), 0), 31))
    more = runs.parallel({"detector": detector, "leakage": lambda: leakage(icode)})
    load = float(np.polyval(np.polyfit(varactor[:, 0], varactor[:, 1], 2), vlock))
    network = found["filter"]
    network = Filter(network.c1, network.r1, network.c2, network.r3, network.c3, load)
    voltages, currents = more["leakage"]
    return dict(band=band, tuning=tuning, vlock=vlock, k_vco=k_vco, network=network, reset_delay=more["detector"],
                leak_voltages=voltages, leak_currents=currents)


# ---------------------------------------------------------------- the model

class Counts:
    """The modulator clocked by fb, logging each period's count."""

    def __init__(self, n):
        n_int, frac = rules.n_code(n)
        self.mash = Mash111(frac, n_int=n_int, dither=True)
        self.log = []

    def __call__(self):
        y, _, _ = self.mash.clock()
        self.log.append(rules.N_BASE + self.mash.n_int + y)
        return self.log[-1]


def run_steps(loop, count, counts, **inputs):
    """`count` reference periods; returns the absolute fb edges, the reference edge of each, and the number
    of counts logged before the first of them."""
    edges, references = [], []
    start = len(counts.log)
    for _ in range(count):
        reference = loop.reference_edge()
        step = loop.step(n_inst=counts, **inputs)
        for edge in step.fb_edges:
            edges.append(reference + edge)
            references.append(reference)
    return np.array(edges), np.array(references), start


def relock(blocks, gain, leakage, restart):
    """Lock, standby with leakage, wake with a restart error, relock: see relock_each."""
    return relock_each(blocks, gain, leakage, [restart])[0]


def relock_each(blocks, gain, leakage, restarts):
    """Lock, standby with leakage, then a wake with each restart error from the same parked state: the time
    from the wake request to a corrected error that stays under THRESHOLD, with the standby's drift."""
    tuning, band = blocks["tuning"], blocks["band"]
    curve = tuning.curve(band)
    n = rules.n_fixed(*rules.n_code(N_TARGET)) / (1 << rules.FRAC_BITS)
    i_cp = gain * LOOP_GAIN / blocks["k_vco"]
    counts = Counts(N_TARGET)
    loop = Loop(blocks["network"], f_ref=F_REF, reset_delay=blocks["reset_delay"], bleed_ratio=BLEED,
                leakage=leakage, vctrl=blocks["vlock"])
    inputs = dict(tuning=curve, i_cp=i_cp)

    # lock and its lag
    edges, references, start = run_steps(loop, LOCK_PERIODS, counts, **inputs)
    errors = corrected_errors(edges, references, counts.log[start:], n, 0.0)
    window = errors[-LAG_WINDOW:]
    lag = float(np.mean(window))
    if np.ptp(window) > LOCK_SPREAD:
        raise BenchError(f"model not in lock before standby: corrected error spreads {np.ptp(window) * 1e12:.1f} ps")
    parked_at = loop.vctrl

    # standby, then the wake request just after a reference edge: the release waits for the first reference
    # edge at least HOLD later, and the first fb edge comes one period after that
    loop.park()
    run_steps(loop, round(STANDBY * F_REF), counts, enable=False, **inputs)
    drift = loop.vctrl - parked_at
    results = []
    for restart in restarts:
        waking, logged = copy.deepcopy(loop), copy.deepcopy(counts)
        request = waking.reference_edge()
        run_steps(waking, math.floor(HOLD * F_REF) + 2, logged, enable=False, **inputs)
        waking.release(lag + restart)
        edges, references, start = run_steps(waking, RELOCK_PERIODS, logged, **inputs)
        if len(edges) != RELOCK_PERIODS:
            raise BenchError(f"{len(edges)} fb edges in {RELOCK_PERIODS} periods after the wake")
        errors = corrected_errors(edges, references, logged.log[start:], n, lag)
        settled = settling_time(edges, errors)
        results.append(dict(relock=settled - request, lag=lag, drift=drift,
                            frequency_drift=float(curve(parked_at + drift) - curve(parked_at)),
                            first_error=float(errors[0]), peak=float(np.max(np.abs(errors)))))
    return results


def restart_errors(runs, header, netlist, vdd, corner):
    """The restart error on the divider path at this corner (benches/relock/restart.py): the most positive and
    most negative of its release phases, each widened by the phase step so that the phases between the
    measured ones are covered, with the run's own figures."""
    restart = _load("relock_restart", "benches/relock/restart.py")
    try:
        result = restart.restart_error(runs.folder, header, netlist, vdd, corner)
    except restart.RestartError as error:
        raise BenchError(f"restart error: {error}") from None
    runs.cpu["restart"] = result["cpu_s"]
    errors = np.array(result["errors_ps"], float) * 1e-12
    step = (result["restart_bound_ps"] - result["restart_error_ps"]) * 1e-12
    if len(errors) == 0 or not np.all(np.isfinite(errors)) or not 0 < step < 100e-12:
        raise BenchError(f"restart errors {result['errors_ps']} ps with a phase step of {step * 1e12:.1f} ps")
    return (float(errors.max() + step), float(errors.min() - step)), result


def main():
    started = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"corner {os.environ.get('SIGNOFF_CORNER', '?')}: {os.environ.get('SIGNOFF_PROCESS', '?')}, "
          f"{vdd} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
    text_of = decks.Decks(header, netlist, vdd)
    runs = Runs(folder)

    restarts, restart_run = restart_errors(runs, header, netlist, vdd, os.environ.get("SIGNOFF_CORNER", "tt"))
    print("restart error on the divider path (transistors, schematic), first fb edge against the locked place, "
          "by release phase in VCO cycles: "
          + ", ".join(f"{p:.3f}: {e:+.1f} ps" for p, e in zip(restart_run["phases"], restart_run["errors_ps"])))
    blocks = measure_blocks(runs, text_of, vdd)
    leak_at, leak = largest_leak(blocks["leak_voltages"], blocks["leak_currents"])
    lock_leak = float(np.interp(blocks["vlock"], blocks["leak_voltages"], blocks["leak_currents"]))

    network = blocks["network"]
    print(f"band {blocks['band']}, lock at {blocks['vlock']:.4f} V, K_vco {blocks['k_vco'] / 1e6:.2f} MHz/V "
          f"(transistors, schematic)")
    print(f"filter C1 {network.c1 * 1e12:.2f} pF, R1 {network.r1 / 1e3:.2f} kOhm, C2 {network.c2 * 1e12:.3f} pF, "
          f"R3 {network.r3 / 1e3:.2f} kOhm, C3 {network.c3 * 1e12:.3f} pF, varactors {network.c_var * 1e12:.3f} pF; "
          f"detector reset delay {blocks['reset_delay'] * 1e12:.0f} ps")
    print("leakage into vcp with the pump cut (positive into the filter), by vcp:")
    for v, i in zip(blocks["leak_voltages"], blocks["leak_currents"]):
        print(f"  {v:.3f} V  {i * 1e9:8.4f} nA")

    # the model: both signs of the leakage and both extremes of the restart error, at both gains
    cases = []
    for gain in GAINS:
        for leak_sign in (1, -1):
            results = relock_each(blocks, gain, leak_sign * abs(leak), restarts)
            for restart, result in zip(restarts, results):
                label = (f"gain x{gain:.2f}, leakage {leak_sign * abs(leak) * 1e9:+.3f} nA out of vcp, "
                         f"restart error {restart * 1e12:+.0f} ps")
                print(f"model: {label}: vctrl moved {result['drift'] * 1e3:+.3f} mV in standby "
                      f"({result['frequency_drift'] / 1e6:+.4f} MHz), first corrected error "
                      f"{result['first_error'] * 1e12:+.1f} ps, relock {result['relock'] * 1e6:.3f} us")
                cases.append((result["relock"], label, gain, result))
    by_gain = {gain: worst((c[0], c[1]) for c in cases if c[2] == gain) for gain in GAINS}
    value, label = worst(by_gain.values())
    drifts = [abs(c[3]["frequency_drift"]) for c in cases]
    print(f"worst case: {label}")
    print(f"relock_us = {value * 1e6:.4f}")
    print(f"relock_nominal_us = {by_gain[1.0][0] * 1e6:.4f}")
    print(f"relock_low_gain_us = {by_gain[0.75][0] * 1e6:.4f}")
    print(f"leakage_na = {abs(leak) * 1e9:.4f}")
    print(f"leakage_at_lock_na = {lock_leak * 1e9:.4f}")
    print(f"drift_mhz = {max(drifts) / 1e6:.4f}")
    print(f"restart_error_ns = {restart_run['restart_error_ps'] * 1e-3:.4f}")
    print(f"restart_bound_ns = {max(abs(r) for r in restarts) * 1e9:.4f}")
    print(f"kvco_mhz_per_v = {blocks['k_vco'] / 1e6:.2f}")
    print("ngspice CPU by run: " + ", ".join(f"{name} {cpu:.0f} s" for name, cpu in runs.cpu.items()))
    print(f"cpu_s = {sum(runs.cpu.values()) + time.process_time() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, ValueError, KeyError) as error:
        print(f"relock bench failed: {error}")
        sys.exit(1)
