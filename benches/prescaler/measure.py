#!/usr/bin/env python3
"""Prescaler bench measurement: every output period after release, in input cycles, against its run's modulus."""
from __future__ import annotations

import argparse
import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

COLUMNS = ("time", "tank", "out", "hold", "mc")

# each run's file, input frequency, whether mc steps the mux, and the output period that it must
# count, in input cycles
RUNS = (("prescaler_step.txt", 2.70e9, True, 3),
        ("prescaler_low.txt", 2.20e9, False, 4),
        ("prescaler_high.txt", 3.05e9, False, 4))

# the input frequency read from the record must be the run's within this share
FREQUENCY_TOLERANCE = 0.01

# A period is wrong when it is not within this many cycles of the modulus. Out is not retimed, so
# each edge carries its own phase's converter and mux delay: the four phases' skew moved the mux
# periods by up to 0.13 cycles at slow.
PERIOD_TOLERANCE = 0.25

# out is at a rail within this share of the supply; between the two bands it is moving
RAIL_MARGIN = 0.25

# judged periods that a run needs after release
MINIMUM_PERIODS = 20

# mc must still be low this long after hold falls, past the select clocks' release edges
MC_AFTER_RELEASE = 0.5e-9


def _div_measure():
    """The div bench's measurement, whose table reader, crossings and error this one shares."""
    spec = importlib.util.spec_from_file_location("prescaler_div_measure", ROOT / "benches/div/measure.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


DIV = _div_measure()
MeasureError = DIV.MeasureError
crossings = DIV.crossings


def read_wave(path):
    """This bench's columns of a wrdata table as arrays."""
    return DIV.read_wave(path, COLUMNS)


def release_time(wave, vdd):
    """The fall of hold, which frees the mux and the phase converters; it must fall once."""
    falls = crossings(wave["time"], wave["hold"], vdd / 2, rising=False)
    rises = crossings(wave["time"], wave["hold"], vdd / 2)
    if len(falls) != 1 or wave["hold"][0] < vdd / 2 or np.any(rises > falls[0]):
        raise MeasureError(f"hold does not fall exactly once from high ({len(falls)} falls)")
    return falls[0]


def output_edges(wave, vdd, start):
    """Rising edges of out after a time, at mid-supply. Out must go from one rail band to the other
    each time it leaves one; a runt or a dip that turns back inside the middle band may or may not
    clock the counter, and so does an edge that crosses mid-supply more than once."""
    time, out = wave["time"], wave["out"]
    level = np.where(out > (1 - RAIL_MARGIN) * vdd, 1, np.where(out < RAIL_MARGIN * vdd, -1, 0))
    at_rail = np.nonzero(level)[0]
    rising = crossings(time, out, vdd / 2)
    falling = crossings(time, out, vdd / 2, rising=False)
    edges = []
    for before, after in zip(at_rail[:-1], at_rail[1:]):
        if time[after] <= start or after == before + 1 and level[before] == level[after]:
            continue
        if level[before] == level[after]:
            raise MeasureError(f"out turns back inside the middle band at {time[before] * 1e9:.3f} ns")
        mids = rising[(rising > time[before]) & (rising < time[after])]
        other = falling[(falling > time[before]) & (falling < time[after])]
        if len(mids) + len(other) != 1:
            raise MeasureError(f"out crosses mid-supply {len(mids) + len(other)} times in one edge at "
                               f"{time[before] * 1e9:.3f} ns")
        if level[after] > 0:
            edges.append(mids[0])
    return np.array(edges)


def cycle_phase(tank_edges, times):
    """Input phase in whole cycles at each time, from its rising zero crossings."""
    times = np.asarray(times)
    index = np.searchsorted(tank_edges, times, side="right") - 1
    return index + (times - tank_edges[index]) / (tank_edges[index + 1] - tank_edges[index])


def judging_start(wave, vdd, release, steps):
    """The time from which output periods are judged. With mc stepping the mux, mc must be low at
    release and rise once after it; the first output period that starts after its rise is the first
    whose sampling edge sees it."""
    time, mc = wave["time"], wave["mc"]
    rises = crossings(time, mc, vdd / 2)
    falls = crossings(time, mc, vdd / 2, rising=False)
    if not steps:
        if len(rises) or mc[0] > vdd / 2:
            raise MeasureError("mc is not held low in a run without steps")
        return release
    if mc[0] > vdd / 2 or len(rises) != 1 or len(falls):
        raise MeasureError(f"mc does not rise exactly once from low ({len(rises)} rises, {len(falls)} falls)")
    if rises[0] < release + MC_AFTER_RELEASE:
        raise MeasureError(f"mc rises {(rises[0] - release) * 1e9:.3f} ns after hold falls, "
                           f"less than {MC_AFTER_RELEASE * 1e9:g} ns")
    return rises[0]


def judge(wave, vdd, frequency, steps, modulus):
    """Output periods counted wrong in one run, and the periods judged."""
    if not 1.0 < vdd < 2.5:
        raise MeasureError(f"supply {vdd} V out of range")
    time = wave["time"]
    release = release_time(wave, vdd)
    start = judging_start(wave, vdd, release, steps)
    tank_edges = crossings(time, wave["tank"], 0.0)
    tank_edges = tank_edges[tank_edges > release]
    if len(tank_edges) < 10:
        raise MeasureError("the input does not run after release")
    measured = 1 / float(np.median(np.diff(tank_edges)))
    if abs(measured / frequency - 1) > FREQUENCY_TOLERANCE:
        raise MeasureError(f"input at {measured / 1e9:.4f} GHz, not {frequency / 1e9:.4f} GHz")

    # runts are looked for from the release on, periods counted from the start
    edges = output_edges(wave, vdd, release)
    edges = edges[(edges > max(start, tank_edges[0])) & (edges < tank_edges[-1])]
    if len(edges) < 2:
        raise MeasureError("fewer than two output edges to judge")
    phases = cycle_phase(tank_edges, edges)
    cycles = np.diff(phases)
    if len(cycles) < MINIMUM_PERIODS:
        raise MeasureError(f"{len(cycles)} output periods judged, at least {MINIMUM_PERIODS} are needed")
    wrong = int(np.sum(np.abs(cycles - modulus) > PERIOD_TOLERANCE))

    # out must not stop: a tail longer than a period after the last edge is a period lost
    tail = len(tank_edges) - 1 - phases[-1]
    if tail > modulus + PERIOD_TOLERANCE:
        wrong += 1
    return {"count_errors": wrong, "periods": len(cycles), "input_ghz": measured / 1e9,
            "_periods": list(zip(edges[:-1] * 1e9, cycles))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the run's folder, with " + ", ".join(run[0] for run in RUNS))
    parser.add_argument("--vdd", type=float, required=True, help="supply, V")
    parser.add_argument("--table", help="also write each run's periods here")
    arguments = parser.parse_args(argv)
    total, rows = 0, []
    try:
        for name, frequency, steps, modulus in RUNS:
            result = judge(read_wave(Path(arguments.folder) / name), arguments.vdd, frequency, steps, modulus)
            total += result["count_errors"]
            rows += [f"{name} {edge:.4f} {modulus} {cycles:.4f}\n" for edge, cycles in result["_periods"]]
            print(f"{name}: {result['count_errors']} wrong of {result['periods']} periods at "
                  f"{result['input_ghz']:.4f} GHz", file=sys.stderr)
    except MeasureError as error:
        print(f"prescaler measure: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        Path(arguments.table).write_text("run out_ns wanted cycles\n" + "".join(rows))
    print(f"count_errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
