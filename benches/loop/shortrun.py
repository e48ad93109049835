#!/usr/bin/env python3
"""Ten reference cycles on transistors, started in lock: the divider's count and the sign of the correction."""
from __future__ import annotations

import numpy as np

from measure import (ARM_LEVEL, EDGE_LEVEL, LATENCY, MeasureError, ModulatorLog, check_log, match_log,
                     rising_edges, time_mean)

# The correction is the net charge that the pump put into the filter, summed over its capacitors: read on C1
# alone it misses what still sits on C2 (R1 C2 is 31 ns), and vctrl alone carries each pulse's ripple.
# Nodes and capacitances of analog/lpf.sp (C1, C2, C3 at their drawn values); the oscillator's varactor
# load on vctrl is added from the bench's own AC fit.
FILTER_COLUMNS = ("v(xcore.xlpf.zero)", "v(vcp)", "v(vctrl)")
FILTER_CAPACITANCE = (120e-12, 3e-12, 1.5e-12)
SHORT_COLUMNS = ("time", "v(fb)", "i(vdd)", "v(xcore.p)", "v(xcore.n)") + FILTER_COLUMNS

# the correction must stand clear of the modulator's pattern, whose charge over the run stays within about
# two VCO periods of pump current (0.1 pC)
CORRECTION_FLOOR = 0.6e-12


def tank_edges(time, p, n, amplitude_share=0.25):
    """Rising zero crossings of the tank's differential voltage, armed below a quarter of its swing."""
    difference = np.asarray(p, dtype=np.float64) - np.asarray(n, dtype=np.float64)
    swing = float(np.percentile(difference, 99) - np.percentile(difference, 1))
    if not swing > 0.05:
        raise MeasureError(f"the tank swings only {swing * 1e3:.1f} mV peak to peak")
    return rising_edges(time, difference, 0.0, -amplitude_share * swing / 2)


def period_counts(fb_edges, vco_edges):
    """VCO rising edges in each feedback period (fb_k, fb_k+1]."""
    fb_edges = np.asarray(fb_edges, dtype=np.float64)
    if len(fb_edges) < 2:
        raise MeasureError("fewer than two feedback edges")
    if len(vco_edges) == 0 or vco_edges[0] > fb_edges[0] or vco_edges[-1] < fb_edges[-1]:
        raise MeasureError("the tank's edges do not span the feedback edges")
    position = np.searchsorted(vco_edges, fb_edges, side="right")
    return np.diff(position)


def expected_lengths(fb_edges, log: ModulatorLog, nint, reset_modulus, fref, latency=LATENCY):
    """Length in VCO cycles that the modulator set for each period (fb_k, fb_k+1].

    The counts latched at the first load after release are the modulator's reset code, so the first
    period is reset_modulus long; after that the y logged at edge j sets the period from edge
    j + latency to j + latency + 1.
    """
    line = match_log(fb_edges, log.time, 0.25 / fref)
    if line[0] != 0:
        raise MeasureError("the modulator logged edges before the first feedback edge after release")
    expected = []
    for k in range(len(fb_edges) - 1):
        source = line[k] - latency
        if source < 0:
            expected.append(reset_modulus)
        else:
            expected.append(nint + int(log.y[source]))
    return np.array(expected)


def filter_charge(wave, varactor_load):
    """Charge on the filter's capacitors and the varactor load, node by node, against ground."""
    capacitance = list(FILTER_CAPACITANCE)
    capacitance[-1] += varactor_load
    return sum(c * np.asarray(wave[name], dtype=np.float64) for c, name in zip(capacitance, FILTER_COLUMNS))


def correction(time, charge, fb_edges, offset_sign, skip=2):
    """Net charge into the filter from feedback edge `skip` to the last edge, and whether it has the sign that
    cancels a phase offset of the given sign (positive: fb late, so the oscillator must speed up and vctrl
    rise). Read at feedback edges, the same place in each period."""
    if offset_sign not in (-1, 1):
        raise MeasureError("the phase offset's sign is -1 or +1")
    if len(fb_edges) < skip + 2:
        raise MeasureError("too few feedback edges to judge the correction")
    start, end = np.interp([fb_edges[skip], fb_edges[-1]], time, charge)
    moved = end - start
    right = moved * offset_sign >= CORRECTION_FLOOR
    return moved, right


def judge(wave: dict, log: ModulatorLog, nint, reset_modulus, fref, vdd, offset_sign, varactor_load,
          latency=LATENCY) -> dict:
    """Figures of the short transistor run."""
    for name in SHORT_COLUMNS:
        if name not in wave:
            raise MeasureError(f"short run: missing column {name}")
    check_log(log, "short run modulator log", nint=nint)
    time = wave["time"]
    fb = rising_edges(time, wave["v(fb)"], EDGE_LEVEL * vdd, ARM_LEVEL * vdd)
    vco = tank_edges(time, wave["v(xcore.p)"], wave["v(xcore.n)"])
    counted = period_counts(fb, vco)
    expected = expected_lengths(fb, log, nint, reset_modulus, fref, latency)
    if not varactor_load >= 0:
        raise MeasureError(f"short run: varactor load {varactor_load} is not a capacitance")
    moved, right = correction(time, filter_charge(wave, varactor_load), fb, offset_sign)
    tail = fb[-1] - 5.0 / fref
    power = time_mean(time, -wave["i(vdd)"], max(tail, fb[0]), fb[-1]) * vdd
    return {
        "periods": len(counted),
        "count_errors": int(np.count_nonzero(counted != expected)),
        "correction_fc": moved * 1e15,
        "correction_right": int(right),
        "power_mw": power * 1e3,
        "_counted": counted,
        "_expected": expected,
    }
