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

ROOT = Path(__file__).resolve().parents[2]
BANDS = 32
LOW, MID, HIGH = 0.3, 0.85, 1.4
GAIN_BANDS = (0, 16, 31)
GAIN_POINTS = (0.3, 0.575, 0.85, 1.125, 1.4)
TABLE_GAIN_POINTS = tuple(round(v, 4) for v in np.linspace(LOW, HIGH, 9))
DRIFT_TEMPS = (-40, 27, 125)
PUSH_SUPPLIES = (1.71, 1.89)
RANGE_GHZ = (2.535, 2.665)

# timing of a stepped run: first code from the operating point, then one code a dwell
START_NS = 4.0
DWELL_NS = 4.2
WINDOW_NS = 1.2
MAXSTEP_PS = 7
# a point may still move 4 MHz between its last two windows (5% of a band's 80 MHz span): the vctrl kick's
# tail through R3 is taken out only to the accuracy of the band's mean gain
SETTLE_MHZ = 4.0
KICK_MV = 100
# kit inverters in parallel on each band bit, for edges under 0.3 ns into the larger switches' gates
DRIVERS = (1, 1, 2, 4, 8)
AGREE_MHZ = 2.0
PARALLEL = 2


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- band order

def chains(bits=5):
    """Symmetric chain decomposition of the band codes: every step of a chain only switches bits on.

    A bit switched on settles within two nanoseconds (its switch nodes are grounded), but one switched off
    recharges its nodes through 50 kOhm for tens of ns, so each chain starts from its own operating point."""
    result = [[0, 1]]
    for bit in range(1, bits):
        grown = []
        for chain in result:
            grown.append(chain + [chain[-1] | 1 << bit])
            if len(chain) > 1:
                grown.append([code | 1 << bit for code in chain[:-1]])
        result = grown
    return result


# ---------------------------------------------------------------- decks

def schedule(codes):
    """Start time of each code in a stepped run, and the run's stop time (ns)."""
    starts = [0.0] + [START_NS + DWELL_NS * k for k in range(len(codes) - 1)]
    stop = START_NS + DWELL_NS * (len(codes) - 1)
    return starts, stop


def bit_pwl(codes, bit, vdd):
    """Inverter input for one band bit over a stepped run (the kit inverter gives the bit)."""
    starts, _ = schedule(codes)
    levels = [0.0 if code >> bit & 1 else vdd for code in codes]
    points = [f"0 {levels[0]}"]
    for k in range(1, len(codes)):
        points.append(f"{starts[k] * 1e-9:.4e} {levels[k - 1]} {starts[k] * 1e-9 + 50e-12:.4e} {levels[k]}")
    return " ".join(points)


def deck(header, netlist, vdd, runs):
    """One ngspice session: oscillator, coil, bias block and a running D1, one transient a run.

    Each run is a dict with name, codes, vctrl, temp, vcore and vbias. The bias block has its own supply
    so that pushing can be taken with the references held."""
    first = runs[0]
    bits = "\n".join(f"vbit{k} bitb{k} 0 pwl({bit_pwl(first['codes'], k, vdd)})\n" + "\n".join(
        f"xbit{k}_{n} bitb{k} 0 0 vdrv vdrv b{k} sky130_fd_sc_hd__inv_1" for n in range(DRIVERS[k])) for k in range(5))
    steps = []
    for run in runs:
        _, stop = schedule(run["codes"])
        alters = [f"alter @vbit{k}[pwl] = [ {bit_pwl(run['codes'], k, vdd)} ]" for k in range(5)]
        steps += ["", f"* {run['name']}", f"option temp={run['temp']}", f"alter vsupply dc={run['vcore']}",
                  f"alter vbsupply dc={run['vbias']}", f"alter vcontrol dc={run['vctrl']}", *alters,
                  f"tran 0.1p {stop:.2f}n 0 {MAXSTEP_PS}p",
                  f"wrdata {run['name']}.txt v(p) v(n) i(vsupply) v(vctrl)",
                  "destroy all"]
    return f"""vco bench
.include {header}
.include {netlist}

* supplies: core, bias block and drivers
vsupply vdd 0 {vdd}
vbsupply vddb 0 {vdd}
vdriver vdrv 0 {vdd}

* bias block on its own supply, powered up; the outputs of other blocks sunk at 0 V
vpdb pdb 0 {vdd}
xpd pdb 0 0 vddb vddb pd sky130_fd_sc_hd__inv_1
xbias vddb 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
{chr(10).join(f"vsink_{name} ib_{name} 0 0" for name in ("d2", "c0", "c1", "c2", "c3", "c4", "c5", "cp", "ob", "lor"))}

* band code and enable from kit inverters
{bits}
venb enb 0 0
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* control voltage through the filter's R3 and C3
vcontrol vc 0 {first['vctrl']}
r3 vc vctrl 15k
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

* A differential start around the running common mode replaces the device noise that ngspice's
* transient lacks.
.ic v(p)={0.57 * vdd + 0.05:.3f} v(n)={0.57 * vdd - 0.05:.3f}
.option method=trap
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


def window_figures(data, start, stop):
    """Frequency (GHz), amplitude, common mode, supply current (mA) and vctrl over [start, stop] (s)."""
    time, vp, vn, isupply, vctrl = data.T
    edges = rising_crossings(time, vp - vn)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 2:
        raise BenchError(f"no whole period between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    inside = (time >= edges[0]) & (time <= edges[-1])
    span = time[inside]
    return dict(f_ghz=(len(edges) - 1) / (edges[-1] - edges[0]) / 1e9,
                amp_v=0.5 * (vp[inside].max() - vp[inside].min()),
                vcm_v=np.trapezoid(0.5 * (vp + vn)[inside], span) / (span[-1] - span[0]),
                idd_ma=-1e3 * np.trapezoid(isupply[inside], span) / (span[-1] - span[0]),
                vctrl_v=np.trapezoid(vctrl[inside], span) / (span[-1] - span[0]))


def measure_run(data, codes):
    """Figures of each code in a stepped run, from the last WINDOW_NS of its dwell, with the window before
    it as the settling check."""
    starts, stop = schedule(codes)
    ends = starts[1:] + [stop]
    found = []
    for code, end in zip(codes, ends):
        last = window_figures(data, (end - WINDOW_NS) * 1e-9, end * 1e-9)
        before = window_figures(data, (end - 2 * WINDOW_NS) * 1e-9, (end - WINDOW_NS) * 1e-9)
        last["band"] = code
        last["settle_mhz"] = 1e3 * (last["f_ghz"] - before["f_ghz"])
        last["vctrl_before_v"] = before["vctrl_v"]
        found.append(last)
    return found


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


def pushing(f_low_ghz, f_high_ghz, v_low=PUSH_SUPPLIES[0], v_high=PUSH_SUPPLIES[1]):
    """Frequency change per volt of supply (MHz/V)."""
    return 1e3 * (f_high_ghz - f_low_ghz) / (v_high - v_low)


# ---------------------------------------------------------------- runs

def plan(corner_temp, vdd, table):
    """Runs of the bench as (job, run) pairs; two jobs run side by side."""
    runs = []
    ends = (LOW, MID, HIGH) if table else (LOW, HIGH)
    for vctrl in ends:
        for k, codes in enumerate(chains()):
            runs.append(dict(name=f"ends_{vctrl:.3f}_{k}", codes=codes, vctrl=vctrl, temp=corner_temp,
                             vcore=vdd, vbias=vdd, kind="tuning"))
    points = TABLE_GAIN_POINTS if table else GAIN_POINTS
    for vctrl in points:
        if vctrl not in ends:
            runs.append(dict(name=f"gain_{vctrl:.4f}", codes=list(GAIN_BANDS), vctrl=vctrl, temp=corner_temp,
                             vcore=vdd, vbias=vdd, kind="tuning"))
    for temp in DRIFT_TEMPS:
        runs.append(dict(name=f"drift_{temp}", codes=list(GAIN_BANDS), vctrl=MID, temp=temp,
                         vcore=vdd, vbias=vdd, kind="drift"))
    for supply in PUSH_SUPPLIES:
        runs.append(dict(name=f"push_moving_{supply}", codes=[16], vctrl=MID, temp=corner_temp,
                         vcore=supply, vbias=supply, kind="push_moving"))
        runs.append(dict(name=f"push_held_{supply}", codes=[16], vctrl=MID, temp=corner_temp,
                         vcore=supply, vbias=vdd, kind="push_held"))
    # two codes that the chains reach by stepping, each from its own operating point
    for code in (23, 27):
        runs.append(dict(name=f"alone_{code}", codes=[code], vctrl=LOW, temp=corner_temp,
                         vcore=vdd, vbias=vdd, kind="alone"))
    return runs


def simulate(folder, header, netlist, vdd, runs, job, remeasure=False):
    path = folder / f"vco_{job}.sp"
    cpu = 0.0
    if not remeasure:
        path.write_text(deck(header, netlist, vdd, runs))
        _, cpu = ngspice(path)
    measured = []
    for run in runs:
        for point in measure_run(read_wave(folder / f"{run['name']}.txt"), run["codes"]):
            point.update(vctrl=run["vctrl"], temp=run["temp"], vcore=run["vcore"], kind=run["kind"])
            measured.append(point)
    return measured, cpu


def write_table(points, path, corner):
    rows = sorted({(p["band"], p["vctrl"]): p for p in points if p["kind"] == "tuning"}.values(),
                  key=lambda p: (p["band"], p["vctrl"]))
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/vco/run.py at corner {corner} (schematic)\n")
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


def correct_kicks(points):
    """Frequencies at the set control voltage.

    A band step moves the tank's common mode, which pushes vctrl through the varactors; through R3 alone it
    recovers in about 40 ns, so each point is taken back to its set vctrl with its band's mean gain. Returns
    the largest kick in mV."""
    worst = max(abs(p["vctrl_v"] - p["vctrl"]) for p in points)
    if 1e3 * worst > KICK_MV:
        raise BenchError(f"vctrl moved {1e3 * worst:.1f} mV from its set value")
    raw = [dict(p) for p in points]
    gain = {}
    for _ in range(2):
        ends = band_ends([p for p in points if p["kind"] == "tuning"])
        gain = {b: (top - bottom) / (HIGH - LOW) for b, (bottom, top) in ends.items()}
        for p, r in zip(points, raw):
            p["f_ghz"] = r["f_ghz"] - gain[p["band"]] * (r["vctrl_v"] - r["vctrl"])
            p["settle_mhz"] = r["settle_mhz"] - 1e3 * gain[p["band"]] * (r["vctrl_v"] - r["vctrl_before_v"])
    return 1e3 * worst


def report(points, corner_temp):
    """Figures of the bench from the measured points, printed as name = value."""
    kick = correct_kicks(points)
    unsettled = [p for p in points if abs(p["settle_mhz"]) > SETTLE_MHZ]
    if unsettled:
        worst = max(unsettled, key=lambda p: abs(p["settle_mhz"]))
        raise BenchError(f"{len(unsettled)} points still moving, worst band {worst['band']} at "
                         f"{worst['vctrl']} V, {worst['temp']} C: {worst['settle_mhz']:.2f} MHz")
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
        curve = sorted((p["vctrl"], p["f_ghz"]) for p in tuning if p["band"] == band)
        gains[band] = gain_spread(*zip(*curve))

    drift = {}
    for band in GAIN_BANDS:
        values = [p["f_ghz"] for p in points if p["kind"] == "drift" and p["band"] == band]
        if len(values) != len(DRIFT_TEMPS):
            raise BenchError(f"band {band}: drift needs {len(DRIFT_TEMPS)} temperatures, has {len(values)}")
        drift[band] = 1e3 * (max(values) - min(values))

    def push(kind):
        found = {p["vcore"]: p["f_ghz"] for p in points if p["kind"] == kind}
        if sorted(found) != sorted(PUSH_SUPPLIES):
            raise BenchError(f"{kind}: supplies {sorted(found)}")
        return pushing(found[PUSH_SUPPLIES[0]], found[PUSH_SUPPLIES[1]])

    alone = {p["band"]: p["f_ghz"] for p in points if p["kind"] == "alone"}
    stepped = {b: ends[b][0] for b in alone}
    agreement = max(1e3 * abs(alone[b] - stepped[b]) for b in alone)
    if agreement > AGREE_MHZ:
        raise BenchError(f"stepped runs differ from separate runs by {agreement:.2f} MHz")

    figures = {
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
        "pushing_mhz_v": push("push_moving"),
        "pushing_held_mhz_v": push("push_held"),
        **{f"drift_b{b}_mhz": drift[b] for b in GAIN_BANDS},
        "drift_max_mhz": max(drift.values()),
        "step_agreement_mhz": agreement,
        "vctrl_kick_max_mv": kick,
        "settle_max_mhz": max(abs(p["settle_mhz"]) for p in points),
        "amp_min_v": min(p["amp_v"] for p in tuning),
        "idd_max_ma": max(p["idd_ma"] for p in tuning),
    }
    return figures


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
    table = os.environ.get("VCO_TABLE") == "1"
    # VCO_REMEASURE=1 measures the waveforms that a finished run left in SIGNOFF_DIR, without simulating
    remeasure = os.environ.get("VCO_REMEASURE") == "1"

    runs = plan(corner_temp if corner_temp != int(corner_temp) else int(corner_temp), vdd, table)
    jobs = [runs[k::PARALLEL] for k in range(PARALLEL)]
    try:
        with ThreadPoolExecutor(PARALLEL) as pool:
            done = list(pool.map(lambda k: simulate(folder, header, netlist, vdd, jobs[k], k, remeasure),
                                 range(PARALLEL)))
        points = [p for found, _ in done for p in found]
        figures = report(points, corner_temp)
    except BenchError as exc:
        sys.exit(f"vco bench failed: {exc}")

    write_table(points, folder / f"vco_tuning_{corner}.csv", corner)
    docs = os.environ.get("VCO_TUNING_DOCS")
    if docs:
        write_table(points, Path(docs) / "tables" / f"vco_tuning_{corner}.csv", corner)
        if corner == "tt":
            plot(points, Path(docs) / "plots" / "vco_tuning_tt.png", corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sum(cpu for _, cpu in done):.1f}")


if __name__ == "__main__":
    main()
