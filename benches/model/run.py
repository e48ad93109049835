#!/usr/bin/env python3
"""Model bench: the blocks measured at this corner, then the loop's bandwidth, phase margin and jitter (model).

Random jitter and phase noise here are estimates from simulated sensitivities and device noise: ngspice has no
periodic noise analysis and its devices are silent in transient.
"""
from __future__ import annotations

import json
import os
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import decks as deck_text  # noqa: E402
import ngspice_run  # noqa: E402
import extract  # noqa: E402
from model import noise  # noqa: E402
from model.loop import LockPoint  # noqa: E402
from model.network import Filter  # noqa: E402

rules = deck_text._load("logic_rules", "benches/logic/rules.py")

# frequency plan and windows
F_REF = 100e6
RANGE_HZ = (2.535e9, 2.665e9)
DRIFT_HZ = 25e6                      # the architecture's drift allowance D
WINDOW_HZ = rules.RESEARCH_KHZ * 1e3  # W, the logic's re-search distance
LOCK_POINTS = 9                      # across f(vmid) ± (W + D)
CONTROL_RANGE = (0.3, 1.4)
PUSH_STEP = 0.05                     # supply step for the pushing, V

# the first oscillator runs, at vmid, bracket the bands in use at every corner
PROBE_BANDS = (8, 18)

# charge kicks for the impulse sensitivity
KICKS = 20
KICK_SPACING = 3                     # cycles between kicks
KICK_CHARGE = 40e-15                 # about 1% of the tank's charge swing

NOISE_GRID = np.logspace(4, np.log10(5e7), 241)
NOISE_EVERY = 2                      # held-tank noise at every other kick phase
FILTER_AC = (1e4, 1e9, 10)
NOISE_SWEEP = (1e3, 1e9, 2)
TANK_FLICKER = (1e4, 1e9, 1)
FILTER_GUESS = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12)
MODULATOR_PERIODS = 4096
MODULATOR_SEGMENT = 1024
MODULATOR_SETTLE = 1500               # periods, for the slow mode of the C1 R1 zero


class BenchError(RuntimeError):
    """A simulation that failed or a result that can't be used."""


# ---------------------------------------------------------------- running ngspice

class Runner:
    """Runs decks in the bench's folder, at most two at once, and keeps the CPU time of each."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}
        self.slots = threading.Semaphore(2)

    def run(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        with self.slots:
            try:
                output, self.cpu[name] = ngspice_run.run_deck(path)
            except ngspice_run.NgspiceError as exc:
                self.cpu[name] = exc.cpu
                raise BenchError(str(exc)) from None
        return output

    def parallel(self, jobs):
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = {name: pool.submit(function) for name, function in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


# ---------------------------------------------------------------- band search and gain calibration

def search_count(frequency):
    return int(rules.expected_count(frequency, rules.SEARCH_WINDOW))


def gain_counts(tuning_frequency, vmid):
    step = rules.GAIN_STEP_MV * 1e-3
    return tuple(int(rules.expected_count(tuning_frequency(vmid + sign * step), rules.GAIN_WINDOW))
                 for sign in (-1, 1))


def bands_in_use(f_vmid):
    """Bands the logic's search picks for every N of the range, 1 MHz apart, from f(vmid) of each band."""
    chosen = set()
    for target in np.arange(RANGE_HZ[0], RANGE_HZ[1] + 0.5e6, 1e6):
        n = target / F_REF
        chosen.add(rules.search(lambda band: search_count(f_vmid(band)), rules.target_count(n)))
    return sorted(chosen)


# ---------------------------------------------------------------- measurements

def oscillator_points(runner, decks, name, points, loads=()):
    """{(band, vctrl, supply): Hz}, and the varactor load rows when `loads` is given."""
    text = runner.run(name, decks.oscillator_deck(points, title=f"oscillator frequency, {name}", loads=loads))
    found = extract.frequency_points(text, deck_text.CYCLES)
    if len(found) != len(points):
        raise BenchError(f"{name}: {len(found)} of {len(points)} oscillator points")
    if not loads:
        return found
    varactor = np.array(extract.lines_of(text, "varactor", 2))
    if len(varactor) != len(loads) or not np.all(varactor[:, 1] > 0):
        raise BenchError(f"{name}: varactor load {varactor.tolist()}")
    return found, varactor


def kick_run(runner, decks, band, vctrl, period):
    start = deck_text.SETTLE + 4 * period
    kicks = [start + (k * KICK_SPACING + k / KICKS) * period for k in range(KICKS)]
    stop = kicks[-1] + 5 * period
    runner.run("kicks", decks.kick_deck(band, vctrl, [(t, KICK_CHARGE) for t in kicks], stop, "kicks.txt"))
    table = extract.read_table(runner.folder / "kicks.txt", ("time", "v(p)", "v(n)"))
    phase, h, measured, residual = extract.kick_sensitivity(table["time"], table["v(p)"], table["v(n)"], kicks,
                                                            KICK_CHARGE, settle=deck_text.SETTLE)
    crossings = extract.rising_crossings(table["time"], table["v(p)"] - table["v(n)"])
    start_cycle = crossings[crossings < kicks[0] - measured][-1]
    return dict(phase=phase, h=h, period=measured, residual=residual, time=table["time"], vp=table["v(p)"],
                vn=table["v(n)"], cycle_start=start_cycle)


def tank_noise(runner, decks, band, vctrl, holds, frequency):
    runner.parallel({
        "coil": lambda: runner.run("tank_noise_coil",
                                   decks.tank_noise_deck(band, vctrl, holds, (frequency, frequency, 0), True)),
        "bare": lambda: runner.run("tank_noise_bare", decks.tank_noise_deck(band, vctrl, holds, TANK_FLICKER, False))})
    white, flicker, flicker_f = [], [], None
    for index in range(len(holds)):
        coil = extract.read_table(runner.folder / f"noise_coil_{index}.txt", ("frequency", "onoise_spectrum"))
        bare = extract.read_table(runner.folder / f"noise_bare_{index}.txt", ("frequency", "onoise_spectrum"))
        white.append(coil["onoise_spectrum"][0] ** 2)
        density = bare["onoise_spectrum"] ** 2
        flicker_f = bare["frequency"]
        flicker.append(np.maximum(density - density[-1], 0.0))
    return np.array(white), flicker_f, np.array(flicker)


def pump_spectra(folder):
    spectra = {}
    for state in ("idle", "up", "both"):
        table = extract.read_table(Path(folder) / f"pump_noise_{state}.txt", ("frequency", "onoise_spectrum"))
        spectra[state] = table["onoise_spectrum"] ** 2
    return table["frequency"], spectra


def filter_values(runner, decks):
    runner.run("filter", decks.filter_deck(FILTER_AC, NOISE_SWEEP))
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


def vmid_of_pump(runner, decks):
    text = runner.run("vmid", decks.pump_deck([], 0.85, None, CONTROL_RANGE))
    (value,), = extract.lines_of(text, "vmid", 1)
    if not 0.2 * decks.vdd < value < 0.8 * decks.vdd:
        raise BenchError(f"vmid {value} V")
    return value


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
    runner = Runner(folder)

    # vmid, filter, detector
    first = runner.parallel({"vmid": lambda: vmid_of_pump(runner, decks),
                             "filter": lambda: filter_values(runner, decks),
                             "detector": lambda: detector_widths(runner, decks)})
    detector_up, detector_dn = first["detector"]
    vmid = round(first["vmid"], 5)
    network, misfit, filter_f, filter_noise = first["filter"]
    ends = CONTROL_RANGE

    # probe bands at vmid, then the bands in use
    found = oscillator_points(runner, decks, "probes", [(b, vmid, vdd) for b in PROBE_BANDS])

    def nominal():
        return {(band, v): f for (band, v, supply), f in found.items() if abs(supply - vdd) < 1e-6}

    probe_bands = np.array(sorted(band for (band, v) in nominal() if abs(v - vmid) < 1e-6))
    probe_inverse = np.array([1 / nominal()[(band, vmid)] ** 2 for band in probe_bands])

    def estimate(band):
        return float(1 / np.sqrt(extract._straight(band, probe_bands, probe_inverse)))

    first_use = bands_in_use(estimate)
    low, high = first_use[0], first_use[-1]
    centre = first_use[len(first_use) // 2]

    # tuning of the extreme bands in use, the centre band, pushing, impulse sensitivity, varactor load
    def across(band):
        at_vmid = [] if (band, vmid, round(vdd, 5)) in found else [(band, vmid, vdd)]
        return [(band, ends[0], vdd), (band, ends[1], vdd)] + at_vmid

    period = 1 / estimate(centre)
    one = across(low) + ([] if centre in (low, high) else [(centre, vmid, vdd)])
    two = across(high) if high != low else []
    push = [(centre, vmid, vdd + PUSH_STEP)]
    second = runner.parallel({
        "first": lambda: oscillator_points(runner, decks, "tuning_low", one + push, loads=(ends[0], vmid, ends[1])),
        "second": lambda: (oscillator_points(runner, decks, "tuning_high", two) if two else {},
                           kick_run(runner, decks, centre, vmid, period))})
    points, varactor = second["first"]
    found.update(points)
    points, kicks = second["second"]
    found.update(points)

    tank_model = extract.TankTuning(nominal(), vmid, ends)
    use = bands_in_use(lambda band: float(tank_model.frequency(band, vmid)))
    tuning = tank_model.tuning(sorted(set(use) | {centre}))
    pushed = found[(centre, round(vmid, 5), round(vdd + PUSH_STEP, 5))]
    pushing = (pushed - found[(centre, round(vmid, 5), round(vdd, 5))]) / PUSH_STEP
    load_fit = np.polyfit(varactor[:, 0], varactor[:, 1], 2)

    def load(vctrl):
        return float(np.polyval(load_fit, vctrl))

    # calibration rule: the pump code of each band in use
    codes = {}
    for band in sorted(set(use) | {centre}):
        low_count, high_count = gain_counts(tuning.curve(band), vmid)
        codes[band] = rules.gain_code(low_count, high_count)

    # pump currents at those codes, pump noise, tank noise at the cycle's bias points
    centre_code = codes[centre]
    measured_codes = sorted({min(codes.values()), centre_code, max(codes.values())})
    centre_lock = tuning.vctrl_for(centre, tuning.frequency(centre, vmid))
    holds = list(zip(*extract.cycle_samples(kicks["time"], kicks["vp"], kicks["vn"], kicks["cycle_start"],
                                            kicks["period"], kicks["phase"])))
    third = runner.parallel({
        "pump": lambda: runner.run("pump", decks.pump_deck(measured_codes, vmid, centre_code, ends,
                                                           noise=(centre_lock, NOISE_SWEEP))),
        "tank": lambda: tank_noise(runner, decks, centre, vmid, holds[::NOISE_EVERY], 1 / kicks["period"])})
    pump_f, pump_noise = pump_spectra(folder)
    (dn_on,), = extract.lines_of(third["pump"], "pump_dn", 1)
    currents = extract.PumpCurrents(folder, measured_codes, centre_code, vmid, ends, dn_on)

    # the held tank's noise at every other kick phase, spread to all of them round the cycle
    white, flicker_f, flicker = third["tank"]
    sampled = kicks["phase"][::NOISE_EVERY]
    white = np.interp(kicks["phase"], sampled, white, period=2 * np.pi)
    flicker = np.array([np.interp(kicks["phase"], sampled, column, period=2 * np.pi) for column in flicker.T]).T

    # the model at every lock point of every band in use
    rows = []
    for band in use:
        f_mid = float(tuning.frequency(band, vmid))
        for delta in np.linspace(-(WINDOW_HZ + DRIFT_HZ), WINDOW_HZ + DRIFT_HZ, LOCK_POINTS):
            try:
                vctrl = tuning.vctrl_for(band, f_mid + delta)
            except ValueError:
                rows.append(dict(band=band, delta=delta, outside=True))
                continue
            up, dn, bleed = currents(codes[band], vctrl)
            point = LockPoint(up, float(tuning.gain(band, vctrl)), (f_mid + delta) / F_REF,
                              Filter(network.c1, network.r1, network.c2, network.r3, network.c3, load(vctrl)))
            rows.append(dict(band=band, delta=delta, outside=False, vctrl=vctrl, code=codes[band], up=up, dn=dn,
                             bleed=bleed, kvco=point.k_vco, point=point, bw=point.bandwidth(),
                             pm=point.phase_margin()))
    inside = [row for row in rows if not row["outside"]]
    if not inside:
        raise BenchError("no lock point inside the control range")

    # noise by source at the centre band's lock point, then through every lock point's transfer
    sensitivity = noise.Sensitivity(kicks["phase"], kicks["h"], white, flicker_f, flicker)
    free = sensitivity.free_running(NOISE_GRID)
    up_c, dn_c, bleed_c = currents(centre_code, centre_lock)
    up_width = (bleed_c / F_REF + dn_c * detector_dn) / up_c
    pump_current = noise.pump_psd(pump_f, pump_noise["idle"], pump_noise["up"], pump_noise["both"],
                                  up_width * F_REF, detector_dn * F_REF)
    n_int, frac = rules.n_code(float(tuning.frequency(centre, vmid)) / F_REF)
    centre_point = LockPoint(up_c, float(tuning.gain(centre, centre_lock)), 25 + n_int + frac / 2 ** 20,
                             Filter(network.c1, network.r1, network.c2, network.r3, network.c3, load(centre_lock)))
    modulator_f, modulator_s, _ = noise.modulator_noise(
        centre_point.filter, tuning.curve(centre), up_c, n_int, frac, reset_delay=detector_dn,
        bleed_ratio=bleed_c / up_c, mismatch=dn_c / up_c - 1, vctrl=centre_lock, periods=MODULATOR_PERIODS,
        settle=MODULATOR_SETTLE, segment=MODULATOR_SEGMENT)
    # The modulator's noise at the divider, from the bit-true run, for the other lock points' transfers.
    # Below the run's second Welch bin it is continued as 1/f², the random walk that the unshaped LSB dither
    # gives, which is what the run shows there.
    divider_q = loglog(NOISE_GRID, modulator_f, modulator_s) / np.maximum(
        noise.through_reference(centre_point, NOISE_GRID, 1.0), 1e-300)
    resolved = modulator_f[1]
    divider_q = np.where(NOISE_GRID < resolved,
                         np.interp(resolved, NOISE_GRID, divider_q) * (resolved / NOISE_GRID) ** 2, divider_q)

    def sources(point):
        return {
            "oscillator": noise.through_oscillator(point, NOISE_GRID, free),
            "modulator": noise.through_reference(point, NOISE_GRID, divider_q),
            "pump": noise.through_pump(point, NOISE_GRID, loglog(NOISE_GRID, pump_f, pump_current)),
            "filter": noise.through_control(point, NOISE_GRID, loglog(NOISE_GRID, filter_f, filter_noise)),
            "reference": noise.through_reference(point, NOISE_GRID, noise.reference_psd(NOISE_GRID)),
            "supply": noise.through_control(point, NOISE_GRID, np.full(NOISE_GRID.shape, noise.SUPPLY_NOISE ** 2),
                                            gain=pushing),
        }

    def jitter_of(point, carrier):
        parts = sources(point)
        each = {name: noise.integrated_jitter(NOISE_GRID, s, carrier) for name, s in parts.items()}
        total = noise.integrated_jitter(NOISE_GRID, sum(parts.values()), carrier)
        return total, each, parts

    for row in inside:
        row["jitter"], row["jitter_by_source"], _ = jitter_of(row["point"], row["point"].n * F_REF)
    worst = max(inside, key=lambda row: row["jitter"])
    centre_total, centre_each, centre_parts = jitter_of(centre_point, centre_point.n * F_REF)

    # report
    print(f"# model at corner {corner}: blocks measured in this run (schematic), the loop from the model")
    print(f"# filter from the lpf AC run: C1 {network.c1 * 1e12:.2f} pF, R1 {network.r1 / 1e3:.2f} kOhm, "
          f"C2 {network.c2 * 1e12:.3f} pF, R3 {network.r3 / 1e3:.2f} kOhm, C3 {network.c3 * 1e12:.3f} pF "
          f"(fit within {100 * misfit:.2f}%)")
    print(f"# vmid {vmid:.4f} V; detector widths up {detector_up * 1e12:.0f} ps, dn {detector_dn * 1e12:.0f} ps "
          f"at a 1.2 ns lag; pushing {pushing / 1e6:.2f} MHz/V")
    print(f"# oscillator points measured: " + ", ".join(f"b{b}@{v:.3f}V/{s:.3f}V {f / 1e9:.5f} GHz"
                                                     for (b, v, s), f in sorted(found.items())))
    print(f"# bands in use {use}; tuning of the others from the tank's 1/f^2 between measured bands")
    print("# band code delta_mhz vctrl_v kvco_mhz_v icp_ua bleed_ratio cvar_pf bw_mhz pm_deg jitter_ps(estimate)")
    for row in rows:
        if row["outside"]:
            print(f"# {row['band']} - {row['delta'] / 1e6:+.1f} outside the control range")
            continue
        print(f"# {row['band']} {row['code']} {row['delta'] / 1e6:+.1f} {row['vctrl']:.3f} {row['kvco'] / 1e6:.1f} "
              f"{row['up'] * 1e6:.1f} {row['bleed'] / row['up']:.3f} {load(row['vctrl']) * 1e12:.2f} "
              f"{row['bw'] / 1e6:.3f} {row['pm']:.1f} {row['jitter'] * 1e12:.3f}")
    print(f"# impulse sensitivity: h_rms {sensitivity.rms():.3e} rad/C, h_dc {sensitivity.dc():.3e} rad/C, "
          f"fit residual {kicks['residual'] * 1e15:.1f} fs, {KICKS} kicks of {KICK_CHARGE * 1e15:.0f} fC")
    print(f"# jitter by source (estimate) at band {centre}, vmid lock: " + ", ".join(
        f"{name} {value * 1e12:.3f} ps" for name, value in centre_each.items()) + f", total {centre_total * 1e12:.3f} ps")
    print(f"# jitter by source (estimate) at the worst lock point, band {worst['band']} delta "
          f"{worst['delta'] / 1e6:+.1f} MHz: " + ", ".join(
        f"{name} {value * 1e12:.3f} ps" for name, value in worst["jitter_by_source"].items()))
    for offset in (1e4, 1e5, 1e6, 1e7):
        level = {name: noise.dbc(np.interp(offset, NOISE_GRID, s)) for name, s in centre_parts.items()}
        print(f"# L({offset:.0e} Hz) dBc/Hz (estimate): " + ", ".join(f"{k} {v:.1f}" for k, v in level.items()))
    print(f"# cpu of ngspice runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in runner.cpu.items()))

    figures = {
        "bw_min_mhz": min(row["bw"] for row in inside) / 1e6,
        "bw_max_mhz": max(row["bw"] for row in inside) / 1e6,
        "pm_min_deg": min(row["pm"] for row in inside),
        "jitter_ps": worst["jitter"] * 1e12,
        **{f"jitter_{name}_ps": value * 1e12 for name, value in worst["jitter_by_source"].items()},
        "lock_points_outside": sum(row["outside"] for row in rows),
        "bands_in_use": len(use),
        "kvco_min_mhz_v": min(row["kvco"] for row in inside) / 1e6,
        "kvco_max_mhz_v": max(row["kvco"] for row in inside) / 1e6,
        "varactor_pf": load(vmid) * 1e12,
        "reset_delay_ps": detector_dn * 1e12,
        "pushing_mhz_v": pushing / 1e6,
        "cpu_ngspice_s": sum(runner.cpu.values()),
        "cpu_model_s": time.process_time() - started,
    }
    print("# jitter_ps and jitter_*_ps are estimates from simulated sensitivities and device noise: ngspice has no "
          "periodic noise analysis and its devices are silent in transient")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    record = {"corner": corner, "vmid": vmid, "filter": network.__dict__, "bands": use, "codes": codes,
              "pushing": pushing, "reset_delay": detector_dn, "tuning": {b: [tuning.f0[b], tuning.k1[b], tuning.k2[b]]
                                                                         for b in tuning.bands}}
    (folder / "parameters.json").write_text(json.dumps(record, indent=1, default=float))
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
        ax.semilogx(NOISE_GRID, noise.dbc(s), lw=1.2, label=name)
    ax.semilogx(NOISE_GRID, noise.dbc(sum(parts.values())), "k", lw=1.8, label="total")
    ax.semilogx(NOISE_GRID, noise.dbc(free), "k:", lw=0.8, label="oscillator, free-running")
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_ylim(-180, -60)
    ax.grid(alpha=0.3, which="both")
    ax.set_title(f"phase noise by source, {corner}, band {band}: {total * 1e12:.2f} ps rms "
                 f"(estimate; benches/model/run.py)", fontsize=8)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, extract.ExtractError, deck_text.parts.NetlistError, OSError, ValueError, KeyError,
            RuntimeError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        sys.exit(1)
