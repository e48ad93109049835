#!/usr/bin/env python3
"""Pump bench: the reference spur at lock, with the oscillator's gain measured in the same run, and the pump's
up and down currents at both ends of the control range.

Two decks a corner or mismatch sample, both on transistors:
  oscillator  bias, oscillator and D1 as its load, at the band nearest the lock frequency (a second or third
              band only when the first misses), vctrl held at the middle of the range and a step either
              side; the fitted curve gives the lock voltage and K_vco there, and AC runs give the varactors'
              load on vctrl. D1 comes from analog/cml_div2.sp when the cells do not bring it.
  pump        bias, PFD, pump and filter with that load: the pump's DC currents with its output held at 0.3
              and 1.4 V, then five reference periods from the lock's operating point (filter at the lock
              voltage, fb lagging ref by the balance of this pump's own up and bleed currents)
The spur comes from the ripple on vctrl in that transient through K_vco (spur.py says how).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402
import spur  # noqa: E402

# frequency plan and loop design
F_REF = 100e6
N_TARGET = 26.35
LOOP_GAIN = 133e-6 * 75e6            # I_cp·K_vco of the loop design, A·Hz/V
UNIT_CURRENT = 4e-6                  # pump current a code step at 1.8 V, with 20 steps of offset
V_LOW, V_HIGH = 0.3, 1.4

# oscillator runs: first band by corner, then the band step the tuning table shows near 2.63 GHz
BAND_GUESS = {"tt": 11, "slow": 5, "fast": 16}
BAND_STEP = 0.0065                   # relative frequency step between adjacent bands
BAND_TRIES = 3
GAIN_STEP = 0.15                     # V either side of the middle; wider than half a band step in vctrl
START_TIME = 8e-9
LEVEL_TIME = 4.5e-9
LEVEL_WINDOW = 3e-9
OSCILLATOR_STEP = 7e-12

# lock transient
FIRST_EDGE = 2e-9
SETTLE_PERIODS = 2
MEASURE_PERIODS = 3
LOCK_STEP = 50e-12                   # 200 steps a reference period; edges set their own steps
EDGE = 50e-12
HOLD = 100                           # ohm, the DC hold on the pump output
FORCE = 10                           # ohm, the pump controls forced over the detector's drivers in DC
PFD_RELEASE = 1e-9                   # the detector leaves reset before the first edges

DIVIDER = ROOT / "analog" / "cml_div2.sp"
ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|.*simulation\(s\) aborted.*|"
                        r"Unable to open.*|.*no such vector.*|.* is not a valid .*", re.M)


class BenchError(RuntimeError):
    """A simulation or measurement that could not run."""


# ---------------------------------------------------------------- netlist parts

def subcircuit_ports(text, cell):
    """Port names of `.subckt cell` in a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", joined)
    if not match:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    return [word for word in match.group(1).split() if "=" not in word]


def place(text, instance, cell, **nets):
    """Instance line whose nets follow the cell's ports by name; an unnamed port keeps its own name."""
    ports = subcircuit_ports(text, cell)
    unknown = set(nets) - set(ports)
    if unknown:
        raise BenchError(f"{cell} has no port {', '.join(sorted(unknown))}")
    return f"{instance} {' '.join(nets.get(port, port) for port in ports)} {cell}"


def bias_lines(text, used):
    """The bias block; outputs not used here run into grounded sources as a consumer's diode would take them."""
    ports = subcircuit_ports(text, "bias")
    outputs = [port for port in ports if port.startswith("ib_") or port == "tref"]
    lines = [place(text, "xbias", "bias", vss="0", pd="pd")]
    return lines + [f"vsink_{port} {port} 0 0" for port in outputs if port not in used]


def internal_nodes(text, cell):
    """Nets of a subcircuit that are not its ports, from its device lines."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", joined)
    if not body:
        raise BenchError(f"the netlist has no subcircuit {cell}")
    ports = set(subcircuit_ports(text, cell))
    nodes = set()
    for line in body.group(1).splitlines():
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        nets = words[1:-1] if kind == "x" else words[1:3]
        nodes.update(net for net in nets if net not in ports and net != "0")
    return sorted(nodes)


def driven(named, vdd):
    """Static inputs from sources through kit inverters; a low source sets a bit."""
    lines = ["vtie0 tie0 0 0", f"vtie1 tie1 0 {vdd}"]
    return lines + [f"xtie_{name} tie{1 - value} 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1"
                    for name, value in named.items()]


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def kit_cells(folder, body, netlist_text):
    try:
        return ngspice_run.kit_cells(folder, body, netlist_text)
    except ngspice_run.KitCellError as error:
        raise BenchError(str(error)) from None


def write_deck(folder, name, title, body, netlist_text, extra=()):
    cells = kit_cells(folder, body, netlist_text)
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {cells}", *(f".include {path}" for path in extra), "vdd vdd 0 {vdd}", *body, ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


RECOVERABLE = re.compile(r"out of range for (cosh|\^)")


def without_recovered(text):
    """ngspice's output less the overflows of the kit's behavioural expressions (the varactor's cosh, the poly
    resistors' power) that an operating point recovered from.

    A Newton iterate of an operating point can throw an internal node far out; ngspice reports the overflow,
    steps gmin and converges (doc/failures/model-bench-varactor-cosh.md, pump-bench-oscillator-cosh.md). Such
    a report is dropped only when gmin stepping completes within the next five lines and nothing there
    failed."""
    lines = text.splitlines()
    kept, skip = [], 0
    for index, line in enumerate(lines):
        if skip:
            skip -= 1
            continue
        if RECOVERABLE.search(line):
            following = lines[index + 1:index + 6]
            if any("gmin stepping completed" in later for later in following) and not any(
                    "failed" in later.lower() for later in following):
                skip = 1 if index + 1 < len(lines) and lines[index + 1].strip().startswith("in line") else 0
                continue
        kept.append(line)
    return "\n".join(kept)


def ngspice(path):
    """Run a deck; its output and the CPU seconds of the ngspice process."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = without_recovered(log.read_text(errors="replace"))
    problem = ERROR_LINE.search(text)
    if os.waitstatus_to_exitcode(status) != 0 or problem:
        raise BenchError(f"ngspice failed on {path.name}: "
                         f"{problem.group(0).strip() if problem else 'exit ' + str(status)}")
    return text, usage.ru_utime + usage.ru_stime


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise BenchError(f"ngspice printed no value for {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError as exc:
            raise BenchError(f"{name} is not a number: {match.group(1)}") from exc
        if not np.isfinite(found[name]):
            raise BenchError(f"{name} is not finite")
    return found


# ---------------------------------------------------------------- oscillator

def oscillator_deck(folder, netlist_text, vdd, band, levels):
    points = [(0.0, levels[0]), (START_TIME, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        at = START_TIME + index * LEVEL_TIME
        points += [(at - 100e-12, levels[index - 1]), (at, level)]
    stop = START_TIME + len(levels) * LEVEL_TIME
    divider = () if re.search(r"(?im)^\.subckt\s+cml_div2\b", netlist_text) else (DIVIDER,)
    body = ["* oscillator with D1 running as its load",
            *bias_lines(netlist_text, {"ib_vco", "ib_d1", "tref"}),
            "xcoil 0 p n coil", place(netlist_text, "xvco", "vco", vss="0", ib="ib_vco"),
            "cw_p p 0 10f", "cw_n n 0 10f",
            "xd1 vdd 0 p n d1ip d1in d1qp d1qn rst en ib_d1 cml_div2",
            "cw_d1ip d1ip 0 15f", "cw_d1in d1in 0 15f", "cw_d1qp d1qp 0 10f", "cw_d1qn d1qn 0 10f",
            f"vcontrol vctrl 0 dc {levels[0]:.5f} ac 1 pwl({' '.join(f'{t:.4e} {v:.5f}' for t, v in points)})"]
    body += driven({f"b{k}": v for k, v in enumerate(bits(band, 5))} | {"pd": 0, "en": 1, "rst": 0}, vdd)
    body += [".ic v(p)=0.585 v(n)=0.485", ".option method=trap", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    # varactor load on vctrl at each level, tank at rest
    for index, level in enumerate(levels):
        body += [f"alter vcontrol dc={level:.5f}", "ac lin 1 1meg 1meg",
                 "let load = abs(imag(i(vcontrol)))/(2*pi*1e6)", f'echo "load_{index} = $&load"']
    body += [f"alter vcontrol dc={levels[0]:.5f}", f"tran 2p {stop:.4e} 0 {OSCILLATOR_STEP:.3e}",
             f"wrdata oscillator_band{band}.txt v(p) v(n)", ".endc"]
    return write_deck(folder, f"oscillator_band{band}", f"oscillator, band {band}", body, netlist_text,
                      extra=divider)


def level_frequencies(time, p, n, levels):
    """Tank frequency over the last LEVEL_WINDOW of each held level, from rising zero crossings of p − n."""
    difference = np.asarray(p) - np.asarray(n)
    swing = float(np.percentile(difference, 99) - np.percentile(difference, 1))
    if not swing > 0.05:
        raise BenchError(f"the tank swings only {swing * 1e3:.1f} mV peak to peak")
    below = difference < -0.25 * swing / 2
    edges, armed = [], False
    for k in range(1, len(difference)):
        armed = armed or below[k - 1]
        if armed and difference[k - 1] < 0 <= difference[k]:
            fraction = -difference[k - 1] / (difference[k] - difference[k - 1])
            edges.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
            armed = False
    edges = np.array(edges)
    found = []
    for index in range(len(levels)):
        end = START_TIME + (index + 1) * LEVEL_TIME
        inside = edges[(edges > end - LEVEL_WINDOW) & (edges <= end)]
        if len(inside) < 4:
            raise BenchError(f"level {index}: only {len(inside)} tank edges in its window")
        found.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(found)


def lock_point(levels, frequency, target):
    """Lock voltage inside the measured levels from the quadratic through them, and K_vco there."""
    levels = np.asarray(levels, dtype=np.float64)
    frequency = np.asarray(frequency, dtype=np.float64)
    if len(levels) != 3 or not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"frequency must rise over three levels, got {list(frequency)}")
    if not frequency[0] <= target <= frequency[-1]:
        return None
    middle = levels[1]
    curvature, gain, offset = np.polyfit(levels - middle, frequency, 2)
    roots = [r.real + middle for r in np.roots([curvature, gain, offset - target]) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if levels[0] <= r <= levels[-1]]
    if not inside:
        return None
    vlock = min(inside, key=lambda r: abs(r - middle))
    return vlock, 2 * curvature * (vlock - middle) + gain


def oscillator(folder, netlist_text, vdd, corner):
    """Band, lock voltage, K_vco and varactor load at the lock frequency; at most BAND_TRIES runs."""
    target = N_TARGET * F_REF
    middle = round(0.472 * vdd, 4)
    levels = [round(middle - GAIN_STEP, 4), middle, round(middle + GAIN_STEP, 4)]
    band = BAND_GUESS.get(corner, BAND_GUESS["tt"])
    tried, cpu = {}, 0.0
    for _ in range(BAND_TRIES):
        text, seconds = ngspice(oscillator_deck(folder, netlist_text, vdd, band, levels))
        cpu += seconds
        wave = spur.read_wave(Path(folder) / f"oscillator_band{band}.txt", ("time", "v(p)", "v(n)"))
        frequency = level_frequencies(wave["time"], wave["v(p)"], wave["v(n)"], levels)
        loads = [values(text, (f"load_{k}",))[f"load_{k}"] for k in range(3)]
        if not all(0.1e-12 < load < 20e-12 for load in loads):
            raise BenchError(f"varactor load outside 0.1 to 20 pF: {', '.join(f'{x * 1e12:.3g}' for x in loads)} pF")
        tried[band] = frequency
        found = lock_point(levels, frequency, target)
        if found:
            vlock, kvco = found
            load = float(np.interp(vlock, levels, loads))
            return {"band": band, "vlock": vlock, "kvco": kvco, "varactor": load, "levels": levels,
                    "frequency": frequency, "tried": tried, "cpu": cpu}
        # a higher band code switches more capacitance in, so it runs lower
        shift = int(round((frequency[1] - target) / (BAND_STEP * target)))
        if shift == 0:
            shift = 1 if frequency[1] > target else -1
        band = min(31, max(0, band + shift))
        if band in tried:
            break
    raise BenchError(f"no band reaches {target / 1e9:.4f} GHz within {GAIN_STEP} V of {middle} V; tried " +
                     ", ".join(f"band {b}: {f[0] / 1e9:.4f} to {f[-1] / 1e9:.4f} GHz" for b, f in tried.items()))


def pump_code(kvco):
    """Pump code that the gain calibration would set, I_cp·K_vco to the loop design at the nominal unit."""
    return int(min(31, max(0, round(LOOP_GAIN / kvco / UNIT_CURRENT - 20))))


# ---------------------------------------------------------------- pump at lock

def pump_deck(folder, netlist_text, vdd, icode, vlock, varactor):
    """DC currents with the pump output held and its controls forced, then the lock transient with every hold
    opened and fb lagging ref by the balance of this pump's own currents at the lock voltage."""
    period = 1 / F_REF
    stop = FIRST_EDGE + (SETTLE_PERIODS + MEASURE_PERIODS + 0.5) * period
    width = period / 2 - EDGE
    reference = (f"vref ref_src 0 pulse(0 {vdd} {FIRST_EDGE - EDGE / 2:.4e} {EDGE:.2e} {EDGE:.2e} "
                 f"{width:.4e} {period:.4e})")
    feedback = (f"vfb fb_src 0 pulse(0 {vdd} {FIRST_EDGE + 0.12 * period - EDGE / 2:.4e} {EDGE:.2e} {EDGE:.2e} "
                f"{width:.4e} {period:.4e})")
    filter_nodes = internal_nodes(netlist_text, "lpf")
    start = " ".join([f"v(vcp)={vlock:.5f}", f"v(vctrl)={vlock:.5f}", f"v(xcp.rep)={vlock:.5f}"] +
                     [f"v(xlpf.{node})={vlock:.5f}" for node in filter_nodes])
    body = ["* bias, detector, pump and filter; the varactors' load on vctrl",
            *bias_lines(netlist_text, {"ib_cp"}),
            place(netlist_text, "xpfd", "pfd", vss="0", ref="ref", fb="fb", en="pfd_en"),
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            place(netlist_text, "xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"),
            place(netlist_text, "xlpf", "lpf", vss="0"),
            f"cvaractor vctrl 0 {varactor:.4e}",
            "* reference and feedback through kit inverters",
            reference, "xrefa ref_src 0 0 vdd vdd ref_bar sky130_fd_sc_hd__inv_2",
            "xrefb ref_bar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4", "cw_ref ref 0 10f",
            feedback, "xfba fb_src 0 0 vdd vdd fb_bar sky130_fd_sc_hd__inv_2",
            "xfbb fb_bar 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4", "cw_fb fb 0 10f",
            "* DC holds: the output through a source, the pump's controls overriding the detector's drivers",
            f"vhold hold 0 dc {V_LOW}", f"rhold hold vcp {HOLD}",
            f"vfup fup 0 dc 0", f"rfup fup up {FORCE}", f"vfupb fupb 0 dc {vdd}", f"rfupb fupb upb {FORCE}",
            f"vfdn fdn 0 dc 0", f"rfdn fdn dn {FORCE}", f"vfdnb fdnb 0 dc {vdd}", f"rfdnb fdnb dnb {FORCE}",
            "* the detector held in reset until just before the first edges, so it starts in its idle state",
            f"vpfden pfd_en_src 0 pwl(0 0 {PFD_RELEASE:.3e} 0 {PFD_RELEASE + EDGE:.3e} {vdd})",
            "xpfdena pfd_en_src 0 0 vdd vdd pfd_en_bar sky130_fd_sc_hd__inv_1",
            "xpfdenb pfd_en_bar 0 0 vdd vdd pfd_en sky130_fd_sc_hd__inv_1",
            f".ic {start}"]
    body += driven({f"i{k}": v for k, v in enumerate(bits(icode, 5))} | {"pd": 0, "force": 0, "force_low": 0, "force_high": 0, "pump_en": 1}, vdd)
    control = [".option method=trap", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    # idle, up, down at each end of the range; -i(vhold) is the current the pump draws from its output.
    # Each operating point opens a plot of its own, so the figures are carried in variables.
    for label, level in (("lo", V_LOW), ("hi", V_HIGH)):
        control.append(f"alter vhold dc={level}")
        for state, up, down in (("idle", 0, 0), ("up", 1, 0), ("dn", 0, 1)):
            control += [f"alter vfup dc={vdd if up else 0}", f"alter vfupb dc={0 if up else vdd}",
                        f"alter vfdn dc={vdd if down else 0}", f"alter vfdnb dc={0 if down else vdd}",
                        "op", "let drawn = -i(vhold)", f'set i_{state}_{label} = "$&drawn"',
                        f'echo "i_{state}_{label} = $i_{state}_{label}"']
    # fb lag from the up and bleed currents at the lock voltage (balance_lag below)
    share = (vlock - V_LOW) / (V_HIGH - V_LOW)
    control += [f"let up_lock = ({1 - share:.6f})*($i_idle_lo - $i_up_lo) + ({share:.6f})*($i_idle_hi - $i_up_hi)",
                f"let bleed_lock = ({1 - share:.6f})*$i_idle_lo + ({share:.6f})*$i_idle_hi",
                f"let lag = bleed_lock/up_lock/{F_REF:.6e}",
                'echo "lag_s = $&lag"',
                f"let start = {FIRST_EDGE - EDGE / 2:.6e} + lag",
                f"alter @vfb[pulse] = [ 0 {vdd} $&start {EDGE:.2e} {EDGE:.2e} {width:.4e} {period:.4e} ]"]
    control += ["alter vfup dc=0", f"alter vfupb dc={vdd}", "alter vfdn dc=0", f"alter vfdnb dc={vdd}",
                "alter rhold r=1e12", "alter rfup r=1e12", "alter rfupb r=1e12", "alter rfdn r=1e12",
                "alter rfdnb r=1e12",
                f"tran 2p {stop:.4e} 0 {LOCK_STEP:.3e}",
                "meas tran fb_edge when v(fb)=" + f"{vdd / 2:.4f}" + f" rise=1 td={FIRST_EDGE - 0.5e-9:.4e}",
                "meas tran ref_edge when v(ref)=" + f"{vdd / 2:.4f}" + f" rise=1 td={FIRST_EDGE - 0.5e-9:.4e}",
                "let edge_lag = fb_edge - ref_edge", 'echo "edge_lag_s = $&edge_lag"',
                "wrdata lock.txt v(vctrl) v(vcp) v(ref) v(fb) v(up) v(dn)", ".endc"]
    return write_deck(folder, "pump", f"pump at lock, code {icode}", body + control, netlist_text)


def balance_lag(currents):
    """fb lag that nets zero charge a period: the up pulse covers the bleed and the up/down difference over
    the reset overlap is neglected. Currents are those at the lock voltage, interpolated."""
    up, bleed = currents["up"], currents["bleed"]
    if not (up > 0 and bleed > 0):
        raise BenchError(f"pump currents out of order: up {up}, bleed {bleed}")
    return bleed / up / F_REF


# ---------------------------------------------------------------- main

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")

    found = oscillator(folder, netlist_text, vdd, corner)
    icode = pump_code(found["kvco"])
    print("# run: oscillator (transistor bias, oscillator and D1 load; vctrl held at three levels)")
    print(f"band = {found['band']}")
    print(f"vctrl_lock_v = {found['vlock']:.6g}")
    print(f"kvco_mhz_v = {found['kvco'] / 1e6:.6g}")
    print(f"varactor_pf = {found['varactor'] * 1e12:.6g}")
    print(f"icode = {icode}")

    text, cpu = ngspice(pump_deck(folder, netlist_text, vdd, icode, found["vlock"], found["varactor"]))
    names = [f"i_{state}_{label}" for label in ("lo", "hi") for state in ("idle", "up", "dn")]
    dc = values(text, names + ["lag_s", "edge_lag_s"])
    # each figure is the current the pump draws out of the held output
    ends = {}
    for label in ("lo", "hi"):
        idle = dc[f"i_idle_{label}"]
        ends[label] = {"up": idle - dc[f"i_up_{label}"], "dn": dc[f"i_dn_{label}"] - idle, "bleed": idle}
    share = (found["vlock"] - V_LOW) / (V_HIGH - V_LOW)
    at_lock = {key: ends["lo"][key] + share * (ends["hi"][key] - ends["lo"][key]) for key in ("up", "dn", "bleed")}
    lag = balance_lag(at_lock)
    if abs(lag - dc["lag_s"]) > 1e-12:
        raise BenchError(f"the deck set a lag of {dc['lag_s'] * 1e9:.4f} ns where its currents give {lag * 1e9:.4f} ns")

    wave = spur.read_wave(folder / "lock.txt", ("time", "v(vctrl)", "v(vcp)"))
    window = FIRST_EDGE + SETTLE_PERIODS / F_REF
    amplitudes, slope = spur.harmonics(wave["time"], wave["v(vctrl)"], window, 1 / F_REF, MEASURE_PERIODS)
    levels = spur.spur_levels(amplitudes, found["kvco"], F_REF)
    worst, harmonic = spur.worst_spur(levels)
    vcp_amplitudes, _ = spur.harmonics(wave["time"], wave["v(vcp)"], window, 1 / F_REF, MEASURE_PERIODS)

    mismatch = {label: spur.mismatch_pct(ends[label]["up"], ends[label]["dn"]) for label in ("lo", "hi")}
    print(f"# run: pump (transistor bias, PFD, pump and filter; DC with the output held, then "
          f"{SETTLE_PERIODS + MEASURE_PERIODS} reference periods from lock)")
    print(f"iup_lo_ua = {ends['lo']['up'] * 1e6:.6g}")
    print(f"idn_lo_ua = {ends['lo']['dn'] * 1e6:.6g}")
    print(f"iup_hi_ua = {ends['hi']['up'] * 1e6:.6g}")
    print(f"idn_hi_ua = {ends['hi']['dn'] * 1e6:.6g}")
    print(f"mismatch_lo_pct = {mismatch['lo']:.6g}")
    print(f"mismatch_hi_pct = {mismatch['hi']:.6g}")
    print(f"mismatch_pct = {spur.worst_mismatch(mismatch.values()):.6g}")
    print(f"bleed_ratio = {at_lock['bleed'] / at_lock['dn']:.6g}")
    print(f"lag_ns = {lag * 1e9:.6g}")
    print(f"edge_lag_ns = {dc['edge_lag_s'] * 1e9:.6g}")
    print(f"ripple_mv = {amplitudes[0] * 1e3:.6g}")
    print(f"vcp_ripple_mv = {vcp_amplitudes[0] * 1e3:.6g}")
    print(f"drift_mv_per_period = {slope / F_REF * 1e3:.6g}")
    print(f"spur_harmonic = {harmonic}")
    print(f"spur_ref_dbc = {levels[0]:.6g}")
    print(f"spur_dbc = {worst:.6g}")
    print(f"oscillator_cpu_s = {found['cpu']:.4g}")
    print(f"pump_cpu_s = {cpu:.4g}")
    print(f"cpu_s = {cpu + found['cpu']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spur.SpurError, OSError, KeyError, ValueError) as exc:
        print(f"pump bench: {exc}", file=sys.stderr)
        sys.exit(1)
