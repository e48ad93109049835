#!/usr/bin/env python3
"""Oscillator bench: every band at both ends of the control range, gain, drift and pushing, at one corner."""
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

BANDS = 32
LOW, MID, HIGH = 0.3, 0.85, 1.4
GAIN_BANDS = (0, 16, 31)
GAIN_POINTS = (0.3, 0.6, 0.85, 1.1, 1.4)
TABLE_GAIN_POINTS = tuple(round(v, 4) for v in np.arange(LOW, HIGH + 0.001, 0.05))
DRIFT_TEMPS = (-40, 27, 125)
PUSH_BAND = 16
PUSH_SUPPLIES = (1.71, 1.89)
RANGE_GHZ = (2.535, 2.665)
# Lock points lie within LOCK_WINDOW_MHZ of a band's f(vmid), and the drift allowance DRIFT_MHZ adds to that. The
# gain over that window comes from points WINDOW_STEP apart.
LOCK_WINDOW_MHZ = 12.0
DRIFT_MHZ = 15.0
WINDOW_STEP = 0.05

# Every point is its own transient from its own operating point. A vctrl or band step would save the start,
# but the varactor gates and the off switches' nodes take 10 to 40 ns to follow one (vco-bench-vctrl-step.md).
# A run lasts SETTLE_NS and four periods of the lowest frequency its band can reach; the figures come from
# its last two whole periods, and the two periods one period earlier are the settling check. Two periods
# take out D1's load, which alternates from one period to the next.
SETTLE_NS = 1.1
WINDOW_PERIODS = 2
# The start leaves a 3 MHz error that decays with about 0.9 ns: the last window reads 0.2 MHz low on
# average (0.5 at most) against a 7 ns run, and moves up to 0.5 MHz against the window before it.
SETTLE_MHZ = 0.8
# 50 steps a period of the highest frequency a band can reach
STEPS_A_PERIOD = 50
# one point again over a long run, against its short run
AGREE_BAND, AGREE_VCTRL = 16, LOW
AGREE_NS = 6.0
AGREE_MHZ = 0.5
# vctrl through a real source impedance, with the filter's C3 on the pin
VCTRL_OHM = 200
VCTRL_ERROR_MV = 5
# Each run starts on its corner's running common mode, with the coil current that gives the tank the energy
# of its expected swing: swing (V, one side) at band 0 and 27 C, its change a code and a kelvin
START = {"tt": (0.535, 0.52, -0.0025), "slow": (0.555, 0.43, -0.0033), "fast": (0.545, 0.55, -0.0025)}
SWING_PER_K = -0.00027
# the coil model's inductance, and the kick's length
COIL_H = 1.2e-9
KICK_PS = 100
PARALLEL = 2
LOCK_ROUNDS = 3


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- decks

def bit_levels(band, vdd):
    """Inverter inputs giving the band code on b0 to b4."""
    return [0.0 if band >> bit & 1 else vdd for bit in range(5)]


def band_limits_ghz(band):
    """Generous bounds on a band's frequency over corners, temperatures and the control range."""
    return 2.55 - 0.0113 * band, 2.95 - 0.017 * band


def stop_ns(run):
    return run.get("stop_ns", np.ceil(100 * (SETTLE_NS + (WINDOW_PERIODS + 2) / band_limits_ghz(run["band"])[0])) / 100)


def max_step_ps(band):
    return np.floor(100 * 1e3 / (STEPS_A_PERIOD * band_limits_ghz(band)[1])) / 100


def start_volts(run, corner):
    """Common mode of a run's start, and the charge (pC) of its kick: the charge that puts the differential
    swing 2 A on the tank's capacitance 1 / (omega^2 L) at the band's middle frequency."""
    vcm, swing, per_code = START.get(corner, START["tt"])
    swing += per_code * run["band"] + SWING_PER_K * (run["temp"] - 27)
    omega = 2e9 * np.pi * np.mean(band_limits_ghz(run["band"]))
    return vcm, 1e12 * 2 * swing / (omega ** 2 * COIL_H)


def deck(header, netlist, vdd, runs, corner="tt"):
    """One ngspice session: oscillator, coil, bias block and a running D1, one transient a run.

    Each run is a dict with name, band, vctrl, temp, vcore and vbias. The bias block has its own supply so
    that pushing can be taken with the references held; the oscillator, D1 and the logic's drivers share
    vcore."""
    first = runs[0]
    steps = []
    for run in runs:
        levels = bit_levels(run["band"], run["vcore"])
        _, charge = start_volts(run, corner)
        steps += ["", f"* {run['name']}", f"option temp={run['temp']}",
                  f"alter @ikick[pulse] = [ 0 {1e3 * charge / KICK_PS:.3f}m 0 10p 10p {KICK_PS - 10}p 1 ]",
                  f"alter vsupply dc={run['vcore']}", f"alter vdriver dc={run['vcore']}",
                  f"alter vpdb dc={run['vbias']}", f"alter vbsupply dc={run['vbias']}",
                  f"alter vcontrol dc={run['vctrl']}",
                  *[f"alter vbit{k} dc={level}" for k, level in enumerate(levels)],
                  f"tran 0.1p {stop_ns(run):.2f}n 0 {max_step_ps(run['band'])}p",
                  f"wrdata {run['name']}.txt v(p) v(n) i(vsupply) v(vctrl)",
                  "destroy all"]
    bits = "\n".join(f"vbit{k} bitb{k} 0 {level}\nxbit{k} bitb{k} 0 0 vdrv vdrv b{k} sky130_fd_sc_hd__inv_1"
                     for k, level in enumerate(bit_levels(first["band"], vdd)))
    sinks = "\n".join(f"vsink_{name} ib_{name} 0 0" for name in ("d2", "c0", "c1", "c2", "c3", "c4", "c5",
                                                                   "cp", "ob", "lor"))
    return f"""vco bench
.include {header}
.include {netlist}

* supplies: oscillator, bias block, and D1 with the logic's drivers
vsupply vdd 0 {vdd}
vbsupply vddb 0 {vdd}
vdriver vdrv 0 {vdd}

* bias block on its own supply, powered up; the outputs of other blocks sunk at 0 V
vpdb pdb 0 {vdd}
xpd pdb 0 0 vddb vddb pd sky130_fd_sc_hd__inv_1
xbias vddb 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
{sinks}

* band code and enable from kit inverters
{bits}
venb enb 0 0
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* control voltage with the filter's C3 on the pin
vcontrol vc 0 {first['vctrl']}
rcontrol vc vctrl {VCTRL_OHM}
c3 vctrl 0 1.5p

xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib_vco tref vco
xcoil 0 p n coil

* D1 as the tank's load, running, 10 fF on each output
vrstb rstb 0 {vdd}
xrst rstb 0 0 vdrv vdrv rst sky130_fd_sc_hd__inv_1
vend1b end1b 0 0
xend1 end1b 0 0 vdrv vdrv end1 sky130_fd_sc_hd__inv_1
xd1 vdrv 0 p n d1ip d1in d1qp d1qn rst end1 ib_d1 cml_div2
cd1ip d1ip 0 10f
cd1in d1in 0 10f
cd1qp d1qp 0 10f
cd1qn d1qn 0 10f

* A differential kick replaces the device noise that ngspice's transient lacks. The start sits on the running
* common mode: the tank idles 0.16 V above it, and a start from the idle point drags every varactor gate
* down through its coupling capacitor for tens of ns.
.ic v(p)={start_volts(first, corner)[0]:.3f} v(n)={start_volts(first, corner)[0]:.3f}
ikick n p pulse(0 1m 0 10p 10p {KICK_PS - 10}p 1)
* reltol 0.005: the same frequencies to 10 kHz as the default, 25% less CPU
.option method=trap reltol=0.005
.control
set num_threads=1
set wr_singlescale
{chr(10).join(steps)}
.endc
.end
"""


# The varactor's log-cosh charge overflows on the operating point's first Newton step; ngspice recovers by
# gmin stepping, so that message alone is not a failure.
RECOVERED = re.compile(r"^Error: \S+ out of range for cosh\n\s+in line \S+\n\s*\nNote: Starting dynamic gmin stepping\n"
                       r"Note: Dynamic gmin stepping completed$", re.M)
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|.*simulation\(s\) aborted.*|"
                        r"Unable to open.*|.*no such vector.*|.* is not a valid .*", re.M)


def ngspice(path):
    """Run a deck; return its output and the CPU seconds of the ngspice process."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log.read_text(errors="replace")
    problem = ERROR_LINE.search(RECOVERED.sub("", text))
    if os.waitstatus_to_exitcode(status) != 0 or problem:
        raise BenchError(f"ngspice failed on {path.name}: "
                         f"{problem.group(0).strip() if problem else 'exit ' + str(status)}")
    return text, usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------- measurement

def read_wave(path):
    """Columns time, v(p), v(n), i(vsupply), v(vctrl) as written by wrdata; raises BenchError if unreadable."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform {path.name}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise BenchError(f"unreadable waveform {path.name}: {exc}") from exc
    if data.shape[1] != 5 or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise BenchError(f"waveform {path.name} has {data.shape} values, not five finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"waveform {path.name} is not in time order")
    return data


def rising_crossings(time, signal):
    """Times where signal crosses zero going up, linearly interpolated."""
    k = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    return time[k] - signal[k] * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


def window_figures(data, edges):
    """Frequency (GHz), amplitude, common mode, supply current (mA) and vctrl between the first and last of
    a run of rising crossings (s)."""
    time, vp, vn, isupply, vctrl = data.T
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside]
    return dict(f_ghz=(len(edges) - 1) / (edges[-1] - edges[0]) / 1e9,
                amp_v=0.5 * (vp[inside].max() - vp[inside].min()),
                vcm_v=np.trapezoid(0.5 * (vp + vn)[inside], span) / (span[-1] - span[0]),
                idd_ma=-1e3 * np.trapezoid(isupply[inside], span) / (span[-1] - span[0]),
                vctrl_v=np.trapezoid(vctrl[inside], span) / (span[-1] - span[0]))


def measure_run(data, settle_ns=SETTLE_NS, periods=WINDOW_PERIODS):
    """Figures of a run from its last whole periods, with the same number of periods one period earlier as
    the settling check; both windows must lie after settle_ns."""
    edges = rising_crossings(data[:, 0], data[:, 1] - data[:, 2])
    if len(edges) < periods + 2 or edges[-periods - 2] < settle_ns * 1e-9:
        raise BenchError(f"fewer than {periods + 1} whole periods after {settle_ns} ns")
    last = window_figures(data, edges[-periods - 1:])
    before = window_figures(data, edges[-periods - 2:-1])
    last["settle_mhz"] = 1e3 * (last["f_ghz"] - before["f_ghz"])
    return last


# ---------------------------------------------------------------- figures

def band_ends(points):
    """{band: (f at LOW, f at HIGH)} from measured points; every band must have both ends."""
    table = {}
    for point in points:
        table.setdefault(point["band"], {})[point["vctrl"]] = point["f_ghz"]
    missing = [b for b in range(BANDS) if LOW not in table.get(b, {}) or HIGH not in table.get(b, {})]
    if missing:
        raise BenchError(f"bands without both ends: {missing}")
    return {b: (table[b][LOW], table[b][HIGH]) for b in range(BANDS)}


def in_use(ends, low=RANGE_GHZ[0], high=RANGE_GHZ[1]):
    """Bands whose tuning reaches into [low, high]."""
    return [b for b, (bottom, top) in ends.items() if top >= low and bottom <= high]


def overlap_pct(ends, low=RANGE_GHZ[0], high=RANGE_GHZ[1]):
    """Least overlap of adjacent bands whose joint span reaches into [low, high], in % of their step.

    A higher code sits lower in frequency. Overlap is the lower band's top less the upper band's bottom; the
    step is the difference of their bottoms. Returns (pct, upper band of the worst pair)."""
    worst = None
    for band in range(BANDS - 1):
        (upper_low, upper_high), (lower_low, lower_high) = ends[band], ends[band + 1]
        if upper_high < low or lower_low > high:
            continue
        step = upper_low - lower_low
        if step <= 0:
            raise BenchError(f"band {band + 1} is not below band {band}")
        pct = 100 * (lower_high - upper_low) / step
        if worst is None or pct < worst[0]:
            worst = (pct, band)
    if worst is None:
        raise BenchError("no pair of bands reaches into the range")
    return worst


def least(values):
    """(smallest value, its key) of a dict."""
    key = min(values, key=values.get)
    return values[key], key


def gain_spread(vctrl, f_ghz):
    """Mean gain (MHz/V) over the points and the largest local departure from it (%)."""
    vctrl, f_ghz = np.asarray(vctrl, float), np.asarray(f_ghz, float)
    if len(vctrl) < 3 or np.any(np.diff(vctrl) <= 0):
        raise BenchError("gain needs three or more increasing control points")
    mean = 1e3 * (f_ghz[-1] - f_ghz[0]) / (vctrl[-1] - vctrl[0])
    local = 1e3 * np.diff(f_ghz) / np.diff(vctrl)
    return mean, float(100 * np.max(np.abs(local - mean)) / abs(mean))


def lock_spread(vctrl, f_ghz, f_mid_ghz, window_mhz=LOCK_WINDOW_MHZ, drift_mhz=DRIFT_MHZ, step_mhz=0.1):
    """Gain at the lock points of one band and its largest change over the drift allowance about them.

    The gain is the derivative of a monotone (PCHIP) interpolation of the points. Lock points lie within
    window_mhz of f_mid_ghz, and each is compared with every frequency within drift_mhz of it. Returns
    (spread in %, gain at f_mid in MHz/V, worst lock point and its worst offset in MHz from f_mid)."""
    vctrl, f_ghz = np.asarray(vctrl, float), np.asarray(f_ghz, float)
    if vctrl.ndim != 1 or vctrl.shape != f_ghz.shape or len(vctrl) < 4:
        raise BenchError("the lock window needs four or more points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(f_ghz)) and np.isfinite(f_mid_ghz)):
        raise BenchError("the lock window has a value that is not a number")
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError("the lock window's control points do not increase")
    if np.any(np.diff(f_ghz) <= 0):
        raise BenchError("the tuning curve does not rise over the lock window")
    reach = 1e-3 * (window_mhz + drift_mhz)
    if f_mid_ghz - reach < f_ghz[0] or f_mid_ghz + reach > f_ghz[-1]:
        raise BenchError(f"the points span {f_ghz[0]:.4f} to {f_ghz[-1]:.4f} GHz, not f(vmid) {f_mid_ghz:.4f} "
                         f"+- {1e3 * reach:.0f} MHz")
    curve = PchipInterpolator(vctrl, f_ghz)
    slope = curve.derivative()
    fine = np.linspace(vctrl[0], vctrl[-1], 20 * int(round(1e3 * (vctrl[-1] - vctrl[0]))) + 1)
    offsets = np.arange(-round((window_mhz + drift_mhz) / step_mhz), round((window_mhz + drift_mhz) / step_mhz) + 1) * step_mhz
    gain = 1e3 * slope(np.interp(f_mid_ghz + 1e-3 * offsets, curve(fine), fine))
    if np.any(gain <= 0):
        raise BenchError("the interpolated gain is not positive over the lock window")
    reach_steps = int(round(drift_mhz / step_mhz))
    worst = (0.0, 0.0, 0.0)
    for k, offset in enumerate(offsets):
        if abs(offset) > window_mhz + 1e-9:
            continue
        around = gain[k - reach_steps:k + reach_steps + 1]
        for change in (around.max() / gain[k] - 1, around.min() / gain[k] - 1):
            if abs(change) > abs(worst[0]):
                at = offsets[k - reach_steps + int(np.argmax(around) if change > 0 else np.argmin(around))]
                worst = (change, offset, at - offset)
    return 100 * abs(worst[0]), float(gain[len(offsets) // 2]), float(worst[1]), float(worst[2])


def window_points(vctrl, f_ghz, f_mid_ghz, window_mhz=LOCK_WINDOW_MHZ, drift_mhz=DRIFT_MHZ, step=WINDOW_STEP):
    """Control points on the WINDOW_STEP grid that cover f_mid +- (window + drift) on a coarse curve, with a
    step to spare at each side, inside the control range."""
    vctrl, f_ghz = np.asarray(vctrl, float), np.asarray(f_ghz, float)
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0) or np.any(np.diff(f_ghz) <= 0):
        raise BenchError("the coarse curve must rise over increasing control points")
    reach = 1e-3 * (window_mhz + drift_mhz)
    low, high = np.interp([f_mid_ghz - reach, f_mid_ghz + reach], f_ghz, vctrl)
    first = max(int(np.floor(round(low / step, 6))) - 1, int(np.ceil(round(LOW / step, 6))))
    last = min(int(np.ceil(round(high / step, 6))) + 1, int(np.floor(round(HIGH / step, 6))))
    return [round(k * step, 4) for k in range(first, last + 1)]


def pushing(f_low_ghz, f_high_ghz, v_low=PUSH_SUPPLIES[0], v_high=PUSH_SUPPLIES[1]):
    """Frequency change per volt of supply (MHz/V)."""
    return 1e3 * (f_high_ghz - f_low_ghz) / (v_high - v_low)


# ---------------------------------------------------------------- runs

def plan(corner_temp, vdd, table):
    """Measurements of the bench, each naming the run that gives it; a run serves every measurement that
    asks for its band, control voltage, temperature and supplies. Returns (measurements, runs)."""
    wanted = []
    ends = (LOW, MID, HIGH) if table else (LOW, HIGH)
    for vctrl in ends:
        for band in range(BANDS):
            wanted.append(dict(kind="tuning", band=band, vctrl=vctrl, temp=corner_temp, vcore=vdd, vbias=vdd))
    for vctrl in TABLE_GAIN_POINTS if table else GAIN_POINTS:
        if vctrl in ends:
            continue
        for band in GAIN_BANDS:
            wanted.append(dict(kind="tuning", band=band, vctrl=vctrl, temp=corner_temp, vcore=vdd, vbias=vdd))
    for temp in DRIFT_TEMPS:
        for band in GAIN_BANDS:
            wanted.append(dict(kind="drift", band=band, vctrl=MID, temp=temp, vcore=vdd, vbias=vdd))
    for supply in PUSH_SUPPLIES:
        wanted.append(dict(kind="push_moving", band=PUSH_BAND, vctrl=MID, temp=corner_temp, vcore=supply,
                           vbias=supply))
        wanted.append(dict(kind="push_held", band=PUSH_BAND, vctrl=MID, temp=corner_temp, vcore=supply,
                           vbias=vdd))
    wanted.append(dict(kind="agree", band=AGREE_BAND, vctrl=AGREE_VCTRL, temp=corner_temp, vcore=vdd, vbias=vdd,
                       stop_ns=AGREE_NS))

    return assign_runs(wanted)


def assign_runs(wanted, known=()):
    """Give each measurement the run that serves it; returns the runs that are not among the known ones."""
    runs = {}
    for want in wanted:
        key = (want["band"], want["vctrl"], want["temp"], want["vcore"], want["vbias"], want.get("stop_ns"))
        if key not in runs:
            name = (f"b{want['band']:02d}_{want['vctrl']:.4f}_{want['temp']}_{want['vcore']:.3f}_{want['vbias']:.3f}"
                    + ("_long" if want.get("stop_ns") else ""))
            runs[key] = dict(name=name, **{k: want[k] for k in ("band", "vctrl", "temp", "vcore", "vbias")})
            if want.get("stop_ns"):
                runs[key]["stop_ns"] = want["stop_ns"]
        want["run"] = runs[key]["name"]
    return wanted, [run for run in runs.values() if run["name"] not in known]


def lock_bands(points):
    """The first and last band in use, by code: the highest and the lowest gain that the pump must meet."""
    used = sorted(in_use(band_ends([p for p in points if p["kind"] == "tuning"])))
    if not used:
        raise BenchError("no band reaches into the range")
    return sorted({used[0], used[-1]})


def tuning_curve(points, band):
    """(vctrl, f_ghz) of a band's tuning points, in order of vctrl."""
    curve = sorted({p["vctrl"]: p["f_ghz"] for p in points if p["kind"] == "tuning" and p["band"] == band}.items())
    return tuple(np.array(column) for column in zip(*curve)) if curve else (np.array([]), np.array([]))


def on_grid(vctrl, step=WINDOW_STEP):
    return abs(vctrl / step - round(vctrl / step)) < 1e-6


def lock_wants(points, bands, corner_temp, vdd):
    """Tuning points that the lock windows of the bands still need: vmid first, then the WINDOW_STEP grid over
    f(vmid) +- (LOCK_WINDOW_MHZ + DRIFT_MHZ) as the points measured so far place it."""
    wanted = []
    for band in bands:
        vctrl, f_ghz = tuning_curve(points, band)
        if MID not in vctrl:
            needed = [MID]
        else:
            f_mid = f_ghz[list(vctrl).index(MID)]
            needed = [v for v in window_points(vctrl, f_ghz, f_mid) if v not in vctrl]
        wanted += [dict(kind="tuning", band=band, vctrl=v, temp=corner_temp, vcore=vdd, vbias=vdd) for v in needed]
    return wanted


def lock_window(points, band):
    """The band's grid points over its lock window and f(vmid): the contiguous run of WINDOW_STEP points that
    window_points asks for, every one of them measured."""
    vctrl, f_ghz = tuning_curve(points, band)
    if MID not in vctrl:
        raise BenchError(f"band {band} has no point at vmid")
    f_mid = f_ghz[list(vctrl).index(MID)]
    wanted = window_points(vctrl, f_ghz, f_mid)
    found = {v: f for v, f in zip(vctrl, f_ghz) if on_grid(v)}
    missing = [v for v in wanted if v not in found]
    if missing:
        raise BenchError(f"band {band}: lock window points {missing} not measured")
    return np.array(wanted), np.array([found[v] for v in wanted]), f_mid


def simulate(folder, header, netlist, vdd, runs, job, corner, remeasure=False):
    path = folder / f"vco_{job}.sp"
    cpu = 0.0
    if not remeasure:
        path.write_text(deck(header, netlist, vdd, runs, corner))
        _, cpu = ngspice(path)
    return {run["name"]: measure_run(read_wave(folder / f"{run['name']}.txt")) for run in runs}, cpu


def run_all(folder, header, netlist, vdd, runs, corner, remeasure, cpu, round_number):
    """Runs shared over PARALLEL ngspice sessions; their CPU seconds are appended to cpu."""
    jobs = [runs[k::PARALLEL] for k in range(PARALLEL)]
    jobs = [job for job in jobs if job]
    with ThreadPoolExecutor(PARALLEL) as pool:
        done = list(pool.map(lambda k: simulate(folder, header, netlist, vdd, jobs[k], f"{round_number}_{k}",
                                                  corner, remeasure), range(len(jobs))))
    cpu += [seconds for _, seconds in done]
    return {name: figures for found, _ in done for name, figures in found.items()}


def gather(wanted, measured):
    """Measurements with the figures of their runs."""
    points = []
    for want in wanted:
        if want["run"] not in measured:
            raise BenchError(f"no run {want['run']}")
        points.append({**want, **measured[want["run"]]})
    return points


def write_table(points, path, corner, run_text):
    rows = sorted({(p["band"], p["vctrl"]): p for p in points if p["kind"] == "tuning"}.values(),
                  key=lambda p: (p["band"], p["vctrl"]))
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/vco/run.py ({run_text}), corner {corner}, schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "f_ghz", "amp_v", "vcm_v", "idd_ma"])
        for p in rows:
            writer.writerow([p["band"], p["vctrl"], round(p["f_ghz"], 5), round(p["amp_v"], 5),
                             round(p["vcm_v"], 5), round(p["idd_ma"], 5)])


def plot(points, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    curves = {}
    for p in points:
        if p["kind"] == "tuning":
            curves.setdefault(p["band"], {})[p["vctrl"]] = p["f_ghz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=110)
    for band, curve in sorted(curves.items()):
        vctrl = sorted(curve)
        ax.plot(vctrl, [curve[v] for v in vctrl], color=plt.cm.viridis(band / 31),
                lw=1.4 if band in GAIN_BANDS else 0.8)
    for edge in RANGE_GHZ:
        ax.axhline(edge, color="k", ls="--", lw=0.7)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("f_vco (GHz)")
    ax.set_title(f"VCO tuning, bands 0 (top) to 31, {corner}, schematic (benches/vco/run.py)", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def report(points):
    """Figures of the bench from the measured points, printed as name = value."""
    unsettled = [p for p in points if abs(p["settle_mhz"]) > SETTLE_MHZ]
    if unsettled:
        worst = max(unsettled, key=lambda p: abs(p["settle_mhz"]))
        raise BenchError(f"{len(unsettled)} points still moving, worst band {worst['band']} at "
                         f"{worst['vctrl']} V, {worst['temp']} C: {worst['settle_mhz']:.2f} MHz")
    vctrl_error = max(abs(p["vctrl_v"] - p["vctrl"]) for p in points)
    if 1e3 * vctrl_error > VCTRL_ERROR_MV:
        raise BenchError(f"vctrl sat {1e3 * vctrl_error:.1f} mV from its set value")
    tuning = [p for p in points if p["kind"] == "tuning"]
    ends = band_ends(tuning)
    used = in_use(ends)
    if not used:
        raise BenchError("no band reaches into the range")
    spans = {b: 1e3 * (top - bottom) for b, (bottom, top) in ends.items()}
    overlap, worst_pair = overlap_pct(ends)
    span_used, span_band = least({b: spans[b] for b in used})
    span_all, span_all_band = least(spans)

    gains = {}
    for band in GAIN_BANDS:
        curve = sorted({p["vctrl"]: p["f_ghz"] for p in tuning if p["band"] == band}.items())
        gains[band] = gain_spread(*zip(*curve))

    used_sorted = sorted(used)
    positions = {"first": used_sorted[0], "last": used_sorted[-1]}
    lock = {band: lock_spread(*lock_window(points, band)) for band in set(positions.values())}
    worst_lock = max(lock, key=lambda band: lock[band][0])

    drift = {}
    for band in GAIN_BANDS:
        values = {p["temp"]: p["f_ghz"] for p in points if p["kind"] == "drift" and p["band"] == band}
        if sorted(values) != sorted(DRIFT_TEMPS):
            raise BenchError(f"band {band}: drift needs {DRIFT_TEMPS} C, has {sorted(values)}")
        drift[band] = 1e3 * (max(values.values()) - min(values.values()))

    def push(kind):
        found = {p["vcore"]: p["f_ghz"] for p in points if p["kind"] == kind}
        if sorted(found) != sorted(PUSH_SUPPLIES):
            raise BenchError(f"{kind}: supplies {sorted(found)}")
        return pushing(found[PUSH_SUPPLIES[0]], found[PUSH_SUPPLIES[1]])

    long_runs = [p["f_ghz"] for p in points if p["kind"] == "agree"]
    short_runs = [p["f_ghz"] for p in tuning if p["band"] == AGREE_BAND and p["vctrl"] == AGREE_VCTRL]
    if len(long_runs) != 1 or len(short_runs) != 1:
        raise BenchError("the agreement check needs one long and one short run of the same point")
    agreement = 1e3 * abs(long_runs[0] - short_runs[0])
    if agreement > AGREE_MHZ:
        raise BenchError(f"the short run differs from the long run by {agreement:.2f} MHz")

    return {
        "fmin_ghz": min(bottom for bottom, _ in ends.values()),
        "fmax_ghz": max(top for _, top in ends.values()),
        "overlap_pct": overlap,
        "overlap_worst_band": worst_pair,
        "span_min_mhz": span_used,
        "span_min_band": span_band,
        "span_min_all_mhz": span_all,
        "span_min_all_band": span_all_band,
        "bands_in_use": len(used),
        "kvco_spread_pct": max(g[1] for g in gains.values()),
        **{f"kvco_b{b}_mhz_v": gains[b][0] for b in GAIN_BANDS},
        **{f"kvco_spread_b{b}_pct": gains[b][1] for b in GAIN_BANDS},
        "lock_spread_pct": lock[worst_lock][0],
        "lock_spread_band": worst_lock,
        **{f"lock_band_{name}": band for name, band in positions.items()},
        **{f"lock_spread_{name}_pct": lock[band][0] for name, band in positions.items()},
        **{f"lock_kvco_{name}_mhz_v": lock[band][1] for name, band in positions.items()},
        "lock_worst_point_mhz": lock[worst_lock][2],
        "lock_worst_offset_mhz": lock[worst_lock][3],
        "pushing_mhz_v": push("push_moving"),
        "pushing_held_mhz_v": push("push_held"),
        **{f"drift_b{b}_mhz": drift[b] for b in GAIN_BANDS},
        "drift_max_mhz": max(drift.values()),
        "settle_agreement_mhz": agreement,
        "settle_max_mhz": max(abs(p["settle_mhz"]) for p in points),
        "vctrl_error_max_mv": 1e3 * vctrl_error,
        "amp_min_v": min(p["amp_v"] for p in tuning),
        "idd_max_ma": max(p["idd_ma"] for p in tuning),
    }


def main():
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        sys.exit("SIGNOFF_VDD and SIGNOFF_TEMP must be set")
    for path in (header, netlist):
        if not Path(path).is_file():
            sys.exit(f"missing {path or 'SIGNOFF_HEADER or SIGNOFF_NETLIST'}")
    table = os.environ.get("VCO_TABLE") == "1" or bool(os.environ.get("VCO_TUNING_DOCS"))
    # VCO_REMEASURE=1 measures the waveforms that a finished run left in SIGNOFF_DIR, without simulating
    remeasure = os.environ.get("VCO_REMEASURE") == "1"

    wanted, runs = plan(int(corner_temp) if corner_temp == int(corner_temp) else corner_temp, vdd, table)
    cpu = []
    first_runs = len(runs)
    try:
        measured = run_all(folder, header, netlist, vdd, runs, corner, remeasure, cpu, 0)
        points = gather(wanted, measured)
        # The lock windows need vmid first, then the grid about it; a third round catches a window that the
        # finer curve moved.
        for round_number in range(1, LOCK_ROUNDS + 1):
            more = lock_wants(points, lock_bands(points), wanted[0]["temp"], vdd)
            if not more:
                break
            more, new_runs = assign_runs(more, measured)
            measured |= run_all(folder, header, netlist, vdd, new_runs, corner, remeasure, cpu, round_number)
            runs += new_runs
            wanted += more
            points = gather(wanted, measured)
        figures = report(points)
    except BenchError as exc:
        sys.exit(f"vco bench failed: {exc}")

    run_text = os.environ.get("VCO_RUN", "signoff sim signoff/echlo.toml vco")
    write_table(points, folder / f"vco_tuning_{corner}.csv", corner, run_text)
    docs = os.environ.get("VCO_TUNING_DOCS")
    if docs:
        write_table(points, Path(docs) / "tables" / f"vco_tuning_{corner}.csv", corner, run_text)
        if corner == "tt":
            plot(points, Path(docs) / "plots" / "vco_tuning_tt.png", corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"runs = {len(runs)}")
    print(f"lock_runs = {len(runs) - first_runs}")
    print(f"cpu_s = {sum(cpu):.1f}")


if __name__ == "__main__":
    main()
