#!/usr/bin/env python3
"""Divider measurement of the div bench: every feedback period in VCO cycles against 4P - S."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("time", "tank", "fb", "p0", "p1", "p2", "s0", "s1",
           "sel0", "sel1", "sel2", "sel3", "ph0", "ph1", "ph2", "ph3", "d1", "d1b")

# a period is wrong when it is not within this much of 4P - S, in VCO cycles
PERIOD_TOLERANCE = 0.1

# a code bit read at an fb edge must sit within this share of a rail
CODE_MARGIN = 0.2

# the run must judge every modulus and both directions of the steps 22 <-> 30 and 23 <-> 29
MODULI = tuple(range(22, 31))
STEPS = ((22, 30), (30, 22), (23, 29), (29, 23))

FIGURES = ("ratio_errors", "periods", "moduli", "window_slack_t", "deselect_slack_t",
           "period_deviation_t", "vco_ghz", "phase_delay_min_ps", "phase_delay_max_ps",
           "phase_high_min_t", "phase_high_max_t")


class MeasureError(ValueError):
    """A missing, garbled or incomplete record: the run cannot be judged."""


def read_wave(path, columns=COLUMNS):
    """The named columns of a wrdata table (header of vector names, one time column) as arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasureError(f"{path}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    wave = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(wave["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return wave


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses a level, by linear interpolation."""
    above = signal > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_phase(tank_edges, times):
    """Oscillator phase in whole cycles at each time, from its rising zero crossings."""
    times = np.asarray(times)
    if np.any(times < tank_edges[0]) or np.any(times >= tank_edges[-1]):
        raise MeasureError("an fb edge lies outside the oscillator's record")
    index = np.searchsorted(tank_edges, times, side="right") - 1
    return index + (times - tank_edges[index]) / (tank_edges[index + 1] - tank_edges[index])


def code_bits(wave, time, vdd):
    """P - 1 and S at the counter's pins at one time; a bit between the margins is garbled."""
    value = {}
    for name in ("p0", "p1", "p2", "s0", "s1"):
        level = np.interp(time, wave["time"], wave[name]) / vdd
        if CODE_MARGIN < level < 1 - CODE_MARGIN:
            raise MeasureError(f"code bit {name} at {level:.2f} of vdd at the fb edge at {time * 1e9:.3f} ns")
        value[name] = int(level >= 0.5)
    return value["p0"] + 2 * value["p1"] + 4 * value["p2"], value["s0"] + 2 * value["s1"]


def slack(wave, start, vdd, period, falling):
    """Worst time, in VCO periods, from a select's change at the mux to the next rise of its phase."""
    worst = None
    for k in range(4):
        changes = crossings(wave["time"], wave[f"sel{k}"], vdd / 2, rising=not falling)
        rises = crossings(wave["time"], wave[f"ph{k}"], vdd / 2)
        for change in changes[changes > start]:
            later = rises[rises > change]
            if len(later):
                gap = (later[0] - change) / period
                worst = gap if worst is None else min(worst, gap)
    return worst


def prescaler_timing(wave, start, vdd, period):
    """Each phase's rise after its D1 edge (even phases on d1, odd on d1b) and its high time,
    for the rises after a start time."""
    delays, highs = [], []
    clocks = {0: crossings(wave["time"], wave["d1"], vdd / 2), 1: crossings(wave["time"], wave["d1b"], vdd / 2)}
    for k in range(4):
        rises = crossings(wave["time"], wave[f"ph{k}"], vdd / 2)
        falls = crossings(wave["time"], wave[f"ph{k}"], vdd / 2, rising=False)
        for rise in rises[rises > start]:
            earlier = clocks[k % 2][clocks[k % 2] < rise]
            later = falls[falls > rise]
            if len(earlier) and len(later):
                delays.append(rise - earlier[-1])
                highs.append((later[0] - rise) / period)
    if not delays:
        raise MeasureError("no phase edge after the first fb edge")
    return delays, highs


def judge(wave, vdd, release):
    """Figures of a run: each fb period after release against 4P - S of the codes latched for it."""
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply {vdd} V out of range")
    time = wave["time"]
    tank_edges = crossings(time, wave["tank"], 0.0)
    tank_edges = tank_edges[tank_edges > release]
    if len(tank_edges) < 10:
        raise MeasureError("the oscillator does not run after release")
    period = float(np.median(np.diff(tank_edges)))

    fb_edges = crossings(time, wave["fb"], vdd / 2)
    fb_edges = fb_edges[fb_edges > release]
    if len(fb_edges) < 3:
        raise MeasureError(f"{len(fb_edges)} fb edges after release, at least 3 are needed")

    # the codes at an fb edge were latched at the load two VCO periods before it, and change
    # only after the edge, so they set the period that the edge starts
    cycles = np.diff(cycle_phase(tank_edges, fb_edges))
    wanted = [4 * (p_m1 + 1) - s for p_m1, s in (code_bits(wave, edge, vdd) for edge in fb_edges[:-1])]
    deviation = np.abs(cycles - np.array(wanted))
    judged = set(wanted)
    steps = set(zip(wanted, wanted[1:]))
    if not set(MODULI) <= judged:
        raise MeasureError(f"moduli not judged: {sorted(set(MODULI) - judged)}")
    if not set(STEPS) <= steps:
        raise MeasureError(f"steps not judged: {sorted(set(STEPS) - steps)}")

    window = slack(wave, release, vdd, period, falling=False)
    deselect = slack(wave, release, vdd, period, falling=True)
    if window is None or deselect is None:
        raise MeasureError("no phase switch after release")
    # the dividers start from reset, so their timing is read from the first fb edge on
    delays, highs = prescaler_timing(wave, fb_edges[0], vdd, period)

    return {
        "ratio_errors": int(np.sum(deviation > PERIOD_TOLERANCE)),
        "periods": len(cycles),
        "moduli": len(judged),
        "window_slack_t": window,
        "deselect_slack_t": deselect,
        "period_deviation_t": float(deviation.max()),
        "vco_ghz": 1e-9 / period,
        "phase_delay_min_ps": min(delays) * 1e12,
        "phase_delay_max_ps": max(delays) * 1e12,
        "phase_high_min_t": min(highs),
        "phase_high_max_t": max(highs),
        # each period's fb edge in ns, wanted and measured cycles, for a look at a failing run
        "_periods": list(zip(fb_edges[:-1] * 1e9, wanted, cycles)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="wrdata table with the columns " + " ".join(COLUMNS))
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--release", type=float, required=True, help="reset release, s")
    parser.add_argument("--table", help="also write each period's wanted and measured cycles here")
    arguments = parser.parse_args(argv)
    try:
        wave = read_wave(arguments.wave)
        figures = judge(wave, arguments.vdd, arguments.release)
        if arguments.table:
            Path(arguments.table).write_text("fb_ns wanted cycles\n" + "".join(
                f"{edge:.4f} {wanted} {measured:.4f}\n" for edge, wanted, measured in figures["_periods"]))
    except MeasureError as error:
        print(f"div measure: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        value = figures[name]
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
