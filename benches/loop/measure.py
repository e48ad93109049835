#!/usr/bin/env python3
"""Lock measurement of the closed-loop run: corrected phase error and lock decision."""
from __future__ import annotations

import argparse
import sys
import warnings
from dataclasses import dataclass, field

import numpy as np

# lock criteria (the specification's)
SPREAD_LIMIT = 20e-12
TREND_LIMIT = 5e-12
TREND_PERIODS = 10
WINDOW = 50                          # reference periods judged at the run's end
DRIFT_LIMIT = 2e-3
STEP_MINIMUM = 500e-12
VCTRL_PERIODS = 10

# modulator and counter code ranges
Y_RANGE = (-3, 4)
P_M1_RANGE = (5, 7)
S_RANGE = (0, 3)
LATENCY = 1

WAVE_COLUMNS = ("time", "v(ref)", "v(fb)", "v(vctrl)", "i(vdd)")
LOG_HEADER = ("fb_time_ns", "y", "p_m1", "s")

# rising edge at vdd/2, armed only after the signal was below a quarter of vdd,
# so a numerical wiggle near mid-rail cannot count one edge twice
EDGE_LEVEL = 0.5
ARM_LEVEL = 0.25

FIGURES = (
    "locked",
    "error_spread_ps",
    "error_trend_ps",
    "static_offset_ps",
    "step_ps",
    "vctrl_drift_mv",
    "vctrl_v",
    "power_mw",
    "edges",
    "final_error_ps",
    "pfd_offset_ps",
)


class MeasureError(ValueError):
    """A missing, garbled or inconsistent input: no lock decision can be made."""


@dataclass
class ModulatorLog:
    time: np.ndarray  # s
    y: np.ndarray
    p_m1: np.ndarray
    s: np.ndarray


@dataclass
class Result:
    figures: dict
    edge_time: np.ndarray  # reference edge of each corrected fb edge, s
    error: np.ndarray  # corrected error e_k, s
    raw: np.ndarray  # t_fb - t_ref, s
    window_start: float  # s
    window_end: float  # s
    vctrl_time: np.ndarray = field(repr=False, default=None)
    vctrl: np.ndarray = field(repr=False, default=None)
    lengths: np.ndarray = field(repr=False, default=None)  # VCO cycles of the period after each edge


# ---------------------------------------------------------------- readers

def _one_line(message) -> str:
    text = " ".join(str(message).split())
    return text or "unreadable input"


def read_wave(path, columns=WAVE_COLUMNS) -> dict:
    """Read a wrdata table (header of names, rows of numbers); return the named columns."""
    try:
        return _read_wave(path, columns)
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not a text table") from exc


def _read_wave(path, columns) -> dict:
    with open(path, "r") as handle:
        header = handle.readline()
        names = [name.lower() for name in header.split()]
        if not names:
            raise MeasureError(f"{path}: empty waveform table")
        try:
            float(names[0])
        except ValueError:
            pass
        else:
            raise MeasureError(f"{path}: no header line of column names")
        missing = [name for name in columns if name not in names]
        if missing:
            raise MeasureError(f"{path}: missing column {', '.join(missing)}")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")  # an empty table is reported below
                data = np.loadtxt(handle, dtype=np.float64, ndmin=2)
        except ValueError as exc:
            raise MeasureError(f"{path}: {_one_line(exc)}") from exc
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns of numbers under {len(names)} names")
    wave = {name: data[:, names.index(name)].copy() for name in columns}
    check_wave(wave, path, columns)
    return wave


def check_wave(wave: dict, source="waveform", columns=WAVE_COLUMNS) -> None:
    for name in columns:
        if name not in wave:
            raise MeasureError(f"{source}: missing column {name}")
    length = len(wave["time"])
    for name in columns:
        values = np.asarray(wave[name], dtype=np.float64)
        if values.shape != (length,):
            raise MeasureError(f"{source}: column {name} has {values.size} values, time has {length}")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{source}: column {name} holds a non-finite value")
    if length < 2:
        raise MeasureError(f"{source}: fewer than two rows")
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasureError(f"{source}: time runs backwards")


def read_log(path) -> ModulatorLog:
    """Read the modulator log: header `# fb_time_ns y p_m1 s`, then one line per fb edge."""
    try:
        with open(path, "r") as handle:
            lines = handle.read().splitlines()
    except UnicodeDecodeError as exc:
        raise MeasureError(f"{path}: not a text log") from exc
    if not lines:
        raise MeasureError(f"{path}: empty modulator log")
    head = lines[0].strip()
    if not head.startswith("#") or tuple(head[1:].split()) != LOG_HEADER:
        raise MeasureError(f"{path}: first line is not '# {' '.join(LOG_HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            time_ns = float(fields[0])
            codes = [int(text) for text in fields[1:]]
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: {_one_line(exc)}") from exc
        if not np.isfinite(time_ns):
            raise MeasureError(f"{path}:{number}: non-finite time")
        rows.append((time_ns, *codes))
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two feedback edges in the log")
    table = np.array(rows, dtype=np.float64)
    log = ModulatorLog(
        time=table[:, 0] * 1e-9,
        y=table[:, 1].astype(int),
        p_m1=table[:, 2].astype(int),
        s=table[:, 3].astype(int),
    )
    check_log(log, path)
    return log


def check_log(log: ModulatorLog, source="modulator log", nint=None) -> None:
    if len(log.time) < 2:
        raise MeasureError(f"{source}: fewer than two feedback edges in the log")
    if not np.all(np.isfinite(log.time)):
        raise MeasureError(f"{source}: non-finite edge time")
    if np.any(np.diff(log.time) <= 0):
        raise MeasureError(f"{source}: edge times do not increase")
    for name, values, (low, high) in (("y", log.y, Y_RANGE), ("p_m1", log.p_m1, P_M1_RANGE),
                                      ("s", log.s, S_RANGE)):
        bad = np.flatnonzero((values < low) | (values > high))
        if bad.size:
            raise MeasureError(f"{source}: {name} = {values[bad[0]]} outside {low}..{high} "
                               f"at {log.time[bad[0]] * 1e9:.4f} ns")
    if nint is not None:
        # counter modulus 4P - S must be the one the modulator asked for
        modulus = 4 * (log.p_m1 + 1) - log.s
        bad = np.flatnonzero(modulus != nint + log.y)
        if bad.size:
            k = bad[0]
            raise MeasureError(f"{source}: at {log.time[k] * 1e9:.4f} ns P and S give {modulus[k]}, "
                               f"N_int + y gives {nint + log.y[k]}")


# ---------------------------------------------------------------- edges

def rising_edges(time, value, level, arm) -> np.ndarray:
    """Times where value rises through level, interpolated linearly between the two samples."""
    time = np.asarray(time, dtype=np.float64)
    value = np.asarray(value, dtype=np.float64)
    above = value >= level
    crossing = np.flatnonzero(~above[:-1] & above[1:])
    if crossing.size == 0:
        return np.empty(0)
    low = np.flatnonzero(value < arm)
    lows_upto = np.searchsorted(low, crossing, side="right")
    keep = []
    armed_count = 0
    for position, count in enumerate(lows_upto):
        if count > armed_count:
            keep.append(position)
            armed_count = count
    index = crossing[np.asarray(keep, dtype=int)]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pair_edges(ref_edges, fb_edges):
    """Index pairs: the first fb edge with its nearest reference edge, then by index."""
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError(f"fewer than two edges (ref {len(ref_edges)}, fb {len(fb_edges)})")
    first = int(np.argmin(np.abs(ref_edges - fb_edges[0])))
    count = min(len(fb_edges), len(ref_edges) - first)
    if count < 2:
        raise MeasureError("fewer than two fb edges with a reference edge")
    return np.arange(first, first + count), np.arange(count)


def match_log(fb_edges, log_time, tolerance) -> np.ndarray:
    """Log line of each fb edge. Every edge but the last must have one, in order, none skipped."""
    count = len(log_time)
    position = np.searchsorted(log_time, fb_edges)
    before = np.clip(position - 1, 0, count - 1)
    after = np.clip(position, 0, count - 1)
    nearest = np.where(np.abs(log_time[before] - fb_edges) <= np.abs(log_time[after] - fb_edges),
                       before, after)
    matched = np.abs(log_time[nearest] - fb_edges) <= tolerance
    unmatched = np.flatnonzero(~matched[:-1])
    if unmatched.size:
        raise MeasureError(f"fb edge at {fb_edges[unmatched[0]] * 1e9:.4f} ns has no line in the "
                           "modulator log")
    if not matched[-1]:
        # the record may end between an edge and its log line
        nearest[-1] = nearest[-2] + 1
        if nearest[-1] < count:
            raise MeasureError(f"fb edge at {fb_edges[-1] * 1e9:.4f} ns does not match the log line "
                               f"at {log_time[nearest[-1]] * 1e9:.4f} ns")
    step = np.diff(nearest)
    if np.any(step != 1):
        k = int(np.flatnonzero(step != 1)[0])
        raise MeasureError(f"modulator log and fb edges disagree after {fb_edges[k] * 1e9:.4f} ns: "
                           f"lines {nearest[k]} and {nearest[k + 1]} follow each other")
    return nearest


# ---------------------------------------------------------------- corrected error

def corrected_error(ref_time, fb_time, line, y, nint, frac, fref, latency=LATENCY):
    """Oscillator's own phase error at each fb edge (design review R4).

        e_k = t_fb,k - t_ref,k - T_vco * sum_j (n_j - N),  n_j = N_int + y,  N = N_int + frac,
        T_vco = T_ref / N,

    summed over the periods before edge k. The y logged at edge k sets the period from edge
    k + latency to k + latency + 1, so the first periods of a record are unknown: e starts at the
    first edge after them and is referenced to it. ref_time, fb_time are the paired edges, line the
    log line of each fb edge. Returns (first, e, n) with e[i] at edge first + i and n[i] the length in
    VCO cycles of the period from that edge to the next.
    """
    period_vco = 1.0 / (fref * (nint + frac))
    known = np.flatnonzero(line >= latency)
    if known.size == 0 or known[0] > len(fb_time) - 2:
        raise MeasureError("fewer than two fb edges after the first logged period")
    first = int(known[0])
    # period ending at edge k starts at log edge line[k] - 1, set by y at line[k] - 1 - latency
    source = line[first + 1:] - 1 - latency
    if np.any(source >= len(y)):
        raise MeasureError("modulator log ends before the fb edges it must time")
    length = nint + y[source]
    pattern = period_vco * np.concatenate(([0.0], np.cumsum(length - (nint + frac))))
    raw = fb_time[first:] - ref_time[first:]
    return first, raw - pattern, length


# ---------------------------------------------------------------- lock decision

def time_mean(time, value, start, end) -> float:
    """Mean of a sampled signal over [start, end], trapezoidal on the uneven grid."""
    if not (time[0] <= start < end <= time[-1]):
        raise MeasureError(f"mean over {start * 1e9:.3f}..{end * 1e9:.3f} ns lies outside the record")
    inside = slice(np.searchsorted(time, start, side="right"), np.searchsorted(time, end, side="left"))
    grid = np.concatenate(([start], time[inside], [end]))
    level = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]))
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (end - start))


def lock_decision(ref_used, fb_used, error, wave, fref, vdd, window=WINDOW) -> dict:
    """Figures and lock decision over the last `window` reference periods (design review R7).

    Locked needs (a) a long enough record with one fb edge a period to its end, (b) every e within
    20 ps of the window's mean, (c) the first and last 10-period means of e within 5 ps of each
    other and vctrl's within 2 mV, and (d) a first e at least 500 ps from the window's mean, so that
    a run already in lock does not pass. The trend bound in (c) stops a loop that is still settling
    slowly from passing on a spread that happens to fit the band (design review T7).
    """
    period = 1.0 / fref
    time = wave["time"]
    count = len(error)
    if count < 2:
        raise MeasureError("fewer than two corrected fb edges")
    size = min(window, count - 1)
    last = count - 1
    span_end = ref_used[last]
    span_start = span_end - size * period
    long_enough = count >= window + 1 and span_start >= time[0]
    span_start = max(span_start, time[0])

    # (a) one fb edge a reference period, up to the record's end
    judged = slice(count - size, count)
    # a slipped cycle leaves fb a whole period from its paired reference edge
    fb_present = bool(
        np.all(np.abs(fb_used[judged] - ref_used[judged]) < 0.5 * period)
        and time[-1] - span_end < 2.0 * period
    )

    # (b) spread about the static offset
    settled = error[judged]
    offset = float(np.mean(settled))
    deviation = settled - offset
    spread = float(np.max(np.abs(deviation)))
    trend = float(np.mean(settled[-TREND_PERIODS:]) - np.mean(settled[:TREND_PERIODS]))

    # (c) vctrl settled
    block = min(VCTRL_PERIODS * period, span_end - span_start)
    vctrl = wave["v(vctrl)"]
    early = time_mean(time, vctrl, span_start, span_start + block)
    late = time_mean(time, vctrl, span_end - block, span_end)
    drift = late - early

    # (d) started away from lock
    step = float(error[0] - offset)

    power = -vdd * time_mean(time, wave["i(vdd)"], span_start, span_end)
    # mean PFD error: the offset the bleed sets, free of the point e is referenced to
    raw_offset = float(np.mean(fb_used[judged] - ref_used[judged]))

    locked = (long_enough and fb_present and spread <= SPREAD_LIMIT and abs(trend) <= TREND_LIMIT
              and abs(drift) <= DRIFT_LIMIT and abs(step) >= STEP_MINIMUM)
    return {
        "locked": int(locked),
        "error_spread_ps": spread * 1e12,
        "error_trend_ps": trend * 1e12,
        "static_offset_ps": offset * 1e12,
        "step_ps": step * 1e12,
        "vctrl_drift_mv": drift * 1e3,
        "vctrl_v": time_mean(time, vctrl, span_start, span_end),
        "power_mw": power * 1e3,
        "edges": count,
        "final_error_ps": float(deviation[-1]) * 1e12,
        "pfd_offset_ps": raw_offset * 1e12,
        "_span": (span_start, span_end),
    }


def measure(wave: dict, log: ModulatorLog, nint, frac, fref, vdd, window=50,
            latency=LATENCY) -> Result:
    """Whole measurement on a loaded record."""
    if not (nint > 0 and 0.0 <= frac < 1.0 and fref > 0 and vdd > 0):
        raise MeasureError(f"bad parameters: nint {nint}, frac {frac}, fref {fref}, vdd {vdd}")
    if window < 2 * VCTRL_PERIODS:
        raise MeasureError(f"window of {window} periods is shorter than {2 * VCTRL_PERIODS}")
    check_wave(wave)
    check_log(log, nint=nint)
    period = 1.0 / fref

    # edges
    ref_edges = rising_edges(wave["time"], wave["v(ref)"], EDGE_LEVEL * vdd, ARM_LEVEL * vdd)
    fb_edges = rising_edges(wave["time"], wave["v(fb)"], EDGE_LEVEL * vdd, ARM_LEVEL * vdd)
    if len(ref_edges) < 2 or len(fb_edges) < 2:
        raise MeasureError(f"fewer than two edges (ref {len(ref_edges)}, fb {len(fb_edges)})")
    measured = float(np.median(np.diff(ref_edges)))
    if abs(measured - period) > 0.01 * period:
        raise MeasureError(f"reference period {measured * 1e9:.4f} ns, expected {period * 1e9:.4f} ns")

    # pairing, log lines, corrected error
    line = match_log(fb_edges, log.time, 0.25 * period)
    ref_index, fb_index = pair_edges(ref_edges, fb_edges)
    ref_time, fb_time = ref_edges[ref_index], fb_edges[fb_index]
    first, error, lengths = corrected_error(ref_time, fb_time, line[fb_index], log.y, nint, frac, fref, latency)
    ref_used, fb_used = ref_time[first:], fb_time[first:]

    figures = lock_decision(ref_used, fb_used, error, wave, fref, vdd, window)
    span = figures.pop("_span")
    for name in FIGURES:
        if not np.isfinite(figures[name]):
            raise MeasureError(f"{name} is not finite")
    return Result(figures=figures, edge_time=ref_used, error=error, raw=fb_used - ref_used,
                  window_start=span[0], window_end=span[1], vctrl_time=wave["time"],
                  vctrl=wave["v(vctrl)"], lengths=lengths)


# ---------------------------------------------------------------- report

def format_figures(figures: dict) -> str:
    lines = []
    for name in FIGURES:
        value = figures[name]
        text = str(int(value)) if name in ("locked", "edges") else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def plot(result: Result, path) -> None:
    """Corrected error with the ±20 ps band, and vctrl, against time."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    offset = result.figures["static_offset_ps"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100,
                                          gridspec_kw={"height_ratios": [3, 2]})
    # corrected error
    micro = result.edge_time * 1e6
    upper.plot(micro, result.error * 1e12, ".-", markersize=3, linewidth=0.8, color="tab:blue")
    upper.axhspan(offset - SPREAD_LIMIT * 1e12, offset + SPREAD_LIMIT * 1e12, color="tab:green",
                  alpha=0.3, label="±20 ps about the settled error")
    upper.axvspan(result.window_start * 1e6, result.window_end * 1e6, color="0.9", zorder=0,
                  label="lock window")
    upper.set_ylabel("corrected error (ps)")
    upper.set_title(f"locked = {result.figures['locked']}, spread "
                    f"{result.figures['error_spread_ps']:.1f} ps, step {result.figures['step_ps']:.0f} ps",
                    fontsize=10)
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(alpha=0.3)
    # zoom on the window
    inset = upper.inset_axes([0.45, 0.12, 0.35, 0.45])
    judged = result.edge_time >= result.window_start
    inset.plot(micro[judged], result.error[judged] * 1e12 - offset, ".-", markersize=2, linewidth=0.6)
    inset.axhspan(-SPREAD_LIMIT * 1e12, SPREAD_LIMIT * 1e12, color="tab:green", alpha=0.3)
    inset.set_ylim(-2.5 * SPREAD_LIMIT * 1e12, 2.5 * SPREAD_LIMIT * 1e12)
    inset.set_ylabel("e − mean (ps)", fontsize=7)
    inset.tick_params(labelsize=7)
    # vctrl, thinned for drawing
    stride = max(1, len(result.vctrl_time) // 20000)
    lower.plot(result.vctrl_time[::stride] * 1e6, result.vctrl[::stride], linewidth=0.8, color="tab:red")
    lower.axvspan(result.window_start * 1e6, result.window_end * 1e6, color="0.9", zorder=0)
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (µs)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wave", required=True, help="wrdata table of time, v(ref), v(fb), v(vctrl), i(vdd)")
    parser.add_argument("--mash", required=True, help="modulator log, one line per fb edge")
    parser.add_argument("--nint", type=int, required=True)
    parser.add_argument("--frac", type=float, required=True)
    parser.add_argument("--fref", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=int, default=50, help="reference periods judged (default 50)")
    parser.add_argument("--plot", help="PNG of the corrected error and vctrl")
    arguments = parser.parse_args(argv)
    try:
        wave = read_wave(arguments.wave)
        log = read_log(arguments.mash)
        result = measure(wave, log, arguments.nint, arguments.frac, arguments.fref, arguments.vdd,
                         arguments.window)
        if arguments.plot:
            plot(result, arguments.plot)
    except (MeasureError, OSError, ValueError) as exc:
        # ValueError also covers a file that is not text
        print(f"measure: {_one_line(exc)}", file=sys.stderr)
        return 1
    print(format_figures(result.figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
