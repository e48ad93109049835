#!/usr/bin/env python3
"""Ten reference cycles on transistors, started in lock: the divider's count and the sign of the correction."""
from __future__ import annotations

import numpy as np

from measure import (ARM_LEVEL, EDGE_LEVEL, LATENCY, MeasureError, ModulatorLog, check_log, match_log,
                     rising_edges, time_mean)

# The correction is the net charge that the pump put into the filter, summed over its capacitors: read on C1
# alone it misses what still sits on C2 (R1 C2 is 31 ns), and vctrl alone carries each pulse's ripple. The
# capacitance on each node is measured by the bench at its corner, the varactor load included.
FILTER_NODES = {"zero": "v(xcore.xlpf.zero)", "vcp": "v(vcp)", "vctrl": "v(vctrl)"}
FILTER_COLUMNS = tuple(FILTER_NODES.values())
SHORT_COLUMNS = ("time", "v(fb)", "i(vdd)", "v(xcore.p)", "v(xcore.n)") + FILTER_COLUMNS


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


def filter_charge(wave, capacitance):
    """Charge on the filter's capacitors and the varactor load, node by node, against ground."""
    missing = set(FILTER_NODES) - set(capacitance)
    if missing:
        raise MeasureError(f"short run: no capacitance for node {', '.join(sorted(missing))}")
    for node, value in capacitance.items():
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"short run: capacitance {value} on {node} is not a capacitance")
    return sum(capacitance[node] * np.asarray(wave[column], dtype=np.float64)
               for node, column in FILTER_NODES.items())


def pattern(lengths, n_target, fref):
    """The modulator's own phase at each fb edge from the first, T_vco·Σ(n_j − N), which the corrected
    error removes (design review R4)."""
    period_vco = 1.0 / (fref * n_target)
    return period_vco * np.concatenate(([0.0], np.cumsum(np.asarray(lengths, float) - n_target)))


def step_corrections(charge, raw_pattern, i_up, i_bleed, steps, count, share):
    """Net charge after each reference step, with the charge of the modulator's pattern removed, against the
    charge that the step alone asks.

    charge[k] is the filter's charge read after fb edge k. From the read after edge k - 1 to the one after
    edge k (k >= 1), the pulse at edge k adds I_up·(e_k + p_k) and the bleed takes I_bleed over the fb period,
    T_ref + p_k - p_(k-1). Taking off I_up·p_k and the bleed's pattern part leaves I_up·e_k - I_bleed·T_ref,
    which is zero in lock. A reference moved later by s makes e smaller by s, so every period after the step
    asks -I_up·s, and the correction must have that sign and at least `share` of that size.
    Returns one (net, asked, right) a step."""
    if count < 2 or len(charge) < count or len(raw_pattern) < count:
        raise MeasureError("too few feedback edges to judge the corrections")
    if not (np.isfinite(i_bleed) and i_bleed >= 0):
        raise MeasureError(f"bleed current {i_bleed} is not a current")
    phase = np.asarray(raw_pattern[:count], float)
    corrected = np.diff(charge[:count]) - i_up * phase[1:] + i_bleed * np.diff(phase)
    results = []
    shift = 0.0
    for number, (index, delay) in enumerate(steps):
        shift += delay
        end = steps[number + 1][0] if number + 1 < len(steps) else count
        if not 1 <= index < end <= count:
            raise MeasureError(f"step at reference edge {index} leaves no period to judge")
        net = float(np.sum(corrected[index - 1:end - 1]))
        asked = -i_up * shift * (end - index)
        right = net * np.sign(asked) >= share * abs(asked)
        results.append((net, asked, bool(right)))
    return results


def judge(wave: dict, log: ModulatorLog, nint, reset_modulus, fref, vdd, capacitance, i_up, i_bleed, steps, lag,
          vctrl_start, n_target, read_delay, share, latency=LATENCY, uncompared=0) -> dict:
    """Figures of the short transistor run: every period's count, the correction after each reference step,
    the start's gaps to the settled state, and the supply power. The first `uncompared` reference edges
    precede the first fb edge's own and are not compared."""
    for name in SHORT_COLUMNS + ("v(ref)",):
        if name not in wave:
            raise MeasureError(f"short run: missing column {name}")
    check_log(log, "short run modulator log", nint=nint)
    if not (i_up > 0 and np.isfinite(i_up)):
        raise MeasureError(f"short run: pump current {i_up} is not a current")
    time = wave["time"]
    fb = rising_edges(time, wave["v(fb)"], EDGE_LEVEL * vdd, ARM_LEVEL * vdd)
    ref = rising_edges(time, wave["v(ref)"], EDGE_LEVEL * vdd, ARM_LEVEL * vdd)
    vco = tank_edges(time, wave["v(xcore.p)"], wave["v(xcore.n)"])
    counted = period_counts(fb, vco)
    expected = expected_lengths(fb, log, nint, reset_modulus, fref, latency)

    # fb edge k against reference edge k after the uncompared ones (the edge whose catch released the dividers)
    ref = ref[uncompared:]
    if len(ref) < len(fb) or abs(fb[0] - ref[0]) > 0.5 / fref:
        raise MeasureError("short run: the first fb edge has no reference edge within half a period")
    raw = fb - ref[:len(fb)]
    phase = pattern(expected, n_target, fref)
    # The tank puts about 30 mV of ripple at twice its frequency on vctrl, so every node is read as its mean
    # over two VCO periods, a whole number of ripple periods
    span = 2.0 / (n_target * fref)
    stored = filter_charge(wave, capacitance)
    if not (fb[0] - span >= time[0] and ref[0] - span >= time[0]):
        raise MeasureError("short run: the record starts too late to read the filter before the first edges")
    readable = fb + read_delay + span / 2 <= time[-1]
    count = int(np.count_nonzero(readable))
    charge = np.array([time_mean(time, stored, at - span / 2, at + span / 2) for at in fb[:count] + read_delay])
    corrections = step_corrections(charge, phase, i_up, i_bleed, steps, count, share)

    vctrl_gap = time_mean(time, wave["v(vctrl)"], ref[0] - span, ref[0]) - vctrl_start
    lag_gap = float(raw[0]) - lag
    tail = fb[-1] - 5.0 / fref
    power = time_mean(time, -wave["i(vdd)"], max(tail, fb[0]), fb[-1]) * vdd
    figures = {"periods": len(counted), "count_errors": int(np.count_nonzero(counted != expected))}
    for number, (net, asked, _) in enumerate(corrections, start=1):
        figures[f"correction_{number}_fc"] = net * 1e15
        figures[f"correction_{number}_asked_fc"] = asked * 1e15
    figures |= {"corrections_right": int(all(right for _, _, right in corrections)),
                "start_vctrl_gap_mv": vctrl_gap * 1e3, "start_lag_gap_ps": lag_gap * 1e12,
                "power_mw": power * 1e3, "_vctrl_gap": vctrl_gap, "_lag_gap": lag_gap,
                "_counted": counted, "_expected": expected}
    return figures
