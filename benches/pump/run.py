#!/usr/bin/env python3
"""Pump bench: the reference spur at lock, with the oscillator's gain measured in the same run, and the pump's
up and down currents at both ends of the control range.

Everything is transistors: the pump's force levels, then the band and pump code that the logic would choose,
then the pump at lock.
  forces      bias and pump, out held by a source near each force level in turn
  search      bias, oscillator and D1 as its load, one run for each band that the band search tries, vctrl
              held at vmid; the logic's own rules (benches/logic/rules.py) choose the band from the counts
  gain        the same deck at vmid - step and vmid + step for the chosen band, and the varactors' load on
              vctrl at all three levels; the rules give the pump code from the three gain counts
  pump        bias, PFD, pump and filter with that load: the pump's DC currents with its output held at 0.3
              and 1.4 V, then five reference periods from the lock's operating point (filter at the lock
              voltage, fb lagging ref by the balance of this pump's own up and bleed currents)
The lock voltage and K_vco come from the quadratic through the three gain levels' frequencies, and the spur
from the ripple on vctrl in the lock transient through that K_vco (spur.py says how).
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
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import ngspice_run  # noqa: E402
import rules  # noqa: E402
import spur  # noqa: E402

# frequency plan
F_REF = 100e6
N_TARGET = 26.35
V_LOW, V_HIGH = 0.3, 1.4

# force levels: the ladder's ratios of vdd, where the measurement starts
FORCES = ("force_low", "force", "force_high")
FORCE_RATIOS = (13 / 36, 17 / 36, 21 / 36)
FORCE_SPAN = 0.02

# Oscillator runs. Each level is its own transient from its own operating point, with the filter on vctrl and
# the level set through 200 Ohm, as in the loop bench (loop-fit-held-levels.md). The tank swings fully within
# 4 ns of its start; over 5 to 8 ns it reads 0.8 MHz above its frequency at 40 ns at tt and 0.3 MHz below it
# at slow, a tenth to a quarter of a search count (pump-bench-held-levels.md).
RUN_TIME = 8e-9
LEVEL_WINDOW = 3e-9
OSCILLATOR_STEP = 7e-12
CONTROL_OHM = 200
TANK_START = (0.585, 0.485)
LOAD_FREQUENCY = 1e6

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


# ---------------------------------------------------------------- force levels

def force_deck(folder, netlist_text, vdd):
    """The pump's three force levels at this corner. Each force in turn ties out, held by a source, to its level
    on the ladder; out is held at two voltages either side of the ladder's ratio, and the level is where the
    held source would carry no current (the switch and ladder are linear there). out is never left to the
    force alone, where the kit resistor's model admits operating points far outside the rails
    (pump-force-operating-point.md)."""
    body = ["* pump with its output held", ".option rshunt=1e10", *bias_lines(netlist_text, {"ib_cp"}),
            place(netlist_text, "xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"), "vhold vcp 0 0.85",
            *(f"v{name} {name}_src 0 0" for name in FORCES),
            *(f"x{name}a {name}_src 0 0 vdd vdd {name}_bar sky130_fd_sc_hd__inv_1" for name in FORCES),
            *(f"x{name}b {name}_bar 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1" for name in FORCES)]
    body += driven({f"i{k}": 0 for k in range(5)} | {"pd": 0, "pump_en": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1},
                   vdd)
    control = [".control", "set num_threads=1"]
    for name, ratio in zip(FORCES, FORCE_RATIOS):
        control.append(f"alter v{name} dc = {vdd}")
        for side, held in (("below", ratio * vdd - FORCE_SPAN), ("above", ratio * vdd + FORCE_SPAN)):
            control += [f"alter vhold dc = {held:.5f}", "op", "let drawn = i(vhold)",
                        f"echo {name}_{side}_v = {held:.5f}", f"echo {name}_{side}_a = $&drawn"]
        control.append(f"alter v{name} dc = 0")
    return write_deck(folder, "forces", "the pump's force levels at this corner", body + control + [".endc"],
                      netlist_text)


def force_levels(text):
    """(low, mid, high) force levels in volts from the force deck's output."""
    found = values(text, [f"{name}_{side}_{unit}" for name in FORCES for side in ("below", "above")
                          for unit in ("v", "a")])
    levels = []
    for name in FORCES:
        (v0, i0), (v1, i1) = ((found[f"{name}_{side}_v"], found[f"{name}_{side}_a"]) for side in ("below", "above"))
        if not i1 != i0:
            raise BenchError(f"{name}: the held source's current does not move with its voltage")
        level = v0 - i0 * (v1 - v0) / (i1 - i0)
        if not v0 - 0.1 < level < v1 + 0.1:
            raise BenchError(f"{name}: level {level:.4f} V lies far from its ladder ratio")
        levels.append(level)
    if not V_LOW < levels[0] < levels[1] < levels[2] < V_HIGH:
        raise BenchError(f"force levels {', '.join(f'{x:.4f}' for x in levels)} V are not in order inside the "
                         "control range")
    return tuple(levels)


# ---------------------------------------------------------------- oscillator

def oscillator_deck(folder, netlist_text, vdd, band, levels, name, loads=()):
    """Bias, oscillator, D1 (the tank's real load) and the filter on vctrl; one transient a level, each from its
    own operating point, and the varactors' small-signal load on vctrl at each of `loads` (tank at rest)."""
    divider = () if re.search(r"(?im)^\.subckt\s+cml_div2\b", netlist_text) else (DIVIDER,)
    body = ["* oscillator with D1 running as its load, vctrl through the filter as in the loop",
            *bias_lines(netlist_text, {"ib_vco", "ib_d1", "tref"}),
            "xcoil 0 p n coil", place(netlist_text, "xvco", "vco", vss="0", vctrl="vctrl_vco", ib="ib_vco"),
            "vsense vctrl vctrl_vco 0", "cw_p p 0 10f", "cw_n n 0 10f",
            "xd1 vdd 0 p n d1ip d1in d1qp d1qn rst en ib_d1 cml_div2",
            "cw_d1ip d1ip 0 15f", "cw_d1in d1in 0 15f", "cw_d1qp d1qp 0 10f", "cw_d1qn d1qn 0 10f",
            place(netlist_text, "xlpf", "lpf", vss="0", vcp="vcp_held"), "cw_vctrl vctrl 0 20f",
            f"vcontrol control 0 dc {levels[0]:.5f} ac 1", f"rcontrol control vctrl {CONTROL_OHM}"]
    body += driven({f"b{k}": v for k, v in enumerate(bits(band, 5))} | {"pd": 0, "en": 1, "rst": 0}, vdd)
    body += [f".ic v(p)={TANK_START[0]} v(n)={TANK_START[1]}", ".option method=trap", ".save v(p) v(n) v(vctrl_vco) vsense#branch",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(loads):
        body += [f"alter vcontrol dc={level:.5f}", f"ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}",
                 f"let load = imag(i(vsense)/v(vctrl_vco))/(2*pi*{LOAD_FREQUENCY:g})",
                 f'echo "load_{index} = $&load"', "destroy all"]
    for index, level in enumerate(levels):
        body += [f"alter vcontrol dc={level:.5f}", f"tran 2p {RUN_TIME:.4e} 0 {OSCILLATOR_STEP:.3e}",
                 f"wrdata {name}_{index}.txt v(p) v(n)", "destroy all"]
    body += [".endc"]
    return write_deck(folder, name, f"oscillator, band {band}", body, netlist_text, extra=divider)


def level_frequency(time, p, n, stop=RUN_TIME):
    """Tank frequency over the last LEVEL_WINDOW before `stop`, from rising zero crossings of p − n armed below a
    quarter of the swing."""
    difference = np.asarray(p, dtype=np.float64) - np.asarray(n, dtype=np.float64)
    time = np.asarray(time, dtype=np.float64)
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
    inside = edges[(edges > stop - LEVEL_WINDOW) & (edges <= stop)]
    if len(inside) < 4:
        raise BenchError(f"only {len(inside)} tank edges in the level's window")
    return (len(inside) - 1) / (inside[-1] - inside[0])


class Oscillator:
    """The bench's oscillator runs at one corner: frequencies of a band at held vctrl levels, with their CPU."""

    def __init__(self, folder, netlist_text, vdd):
        self.folder, self.netlist_text, self.vdd = Path(folder), netlist_text, vdd
        self.cpu = 0.0
        self.runs = 0
        self.loads = []

    def frequencies(self, band, levels, loads=()):
        self.runs += 1
        name = f"oscillator_{self.runs}_band{band}"
        text, seconds = ngspice(oscillator_deck(self.folder, self.netlist_text, self.vdd, band, levels, name, loads))
        self.cpu += seconds
        self.loads = [values(text, (f"load_{k}",))[f"load_{k}"] for k in range(len(loads))]
        if not all(0.1e-12 < load < 20e-12 for load in self.loads):
            raise BenchError("varactor load outside 0.1 to 20 pF: " +
                             ", ".join(f"{x * 1e12:.3g}" for x in self.loads) + " pF")
        found = []
        for index in range(len(levels)):
            wave = spur.read_wave(self.folder / f"{name}_{index}.txt", ("time", "v(p)", "v(n)"))
            found.append(level_frequency(wave["time"], wave["v(p)"], wave["v(n)"]))
        return np.array(found)


def choose(search_frequency, gain_frequencies, levels, target, logic=rules):
    """Band and pump code by the logic's own rules, on counts of measured frequencies.

    search_frequency(band, level) is the oscillator's frequency with vctrl held at one level, and
    gain_frequencies(band, levels) its frequencies at several. The band search counts SEARCH_WINDOW at vmid for
    each band that it tries; the gain calibration counts GAIN_WINDOW at the three force levels of the chosen band,
    the vmid count from the search's own run of that band. A window's count is the whole cntclk cycles that it
    holds."""
    low, middle, high = levels

    def count(frequency, window):
        return int(np.floor(logic.expected_count(frequency, window)))

    searched = {}

    def count_at_band(band):
        if band not in searched:
            searched[band] = float(search_frequency(band, middle))
        return count(searched[band], logic.SEARCH_WINDOW)

    band = logic.search(count_at_band, target)
    if band not in searched:
        raise BenchError(f"the search chose band {band} without counting it")
    outer = gain_frequencies(band, [low, high])
    frequency = np.array([outer[0], searched[band], outer[1]])
    counts = tuple(count(value, logic.GAIN_WINDOW) for value in frequency)
    if not logic.reaches(counts, target):
        raise BenchError(f"band {band} does not reach the target inside the control range (cal_fail; gain counts "
                         f"{counts})")
    return {"band": band, "icode": int(logic.gain_code(counts, target)), "counts": counts,
            "frequency": frequency, "searched": searched, "levels": tuple(levels)}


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
    # 10 GOhm from every node to ground keeps the idle force ladder out of its spurious operating points
    # (check_currents); it moves the pump's currents by about 0.01%
    control = [".option method=trap rshunt=1e10", ".control", "set num_threads=1", "set wr_singlescale",
               "set wr_vecnames"]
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


def check_currents(ends):
    """Refuse DC currents that no working pump gives: each of up, down and bleed must be positive, and up and
    down within a factor of 2 of each other at each end. The idle force ladder admits operating points volts
    outside the rails, which put milliamps into out (pump-dc-ladder-solution.md)."""
    for label, currents in ends.items():
        up, down, bleed = currents["up"], currents["dn"], currents["bleed"]
        if not (up > 0 and down > 0 and bleed > 0 and 0.5 < up / down < 2):
            raise BenchError(f"pump currents at the {label} end are no working pump's: up {up * 1e6:.4g} uA, "
                             f"down {down * 1e6:.4g} uA, bleed {bleed * 1e6:.4g} uA")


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
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")

    text, force_cpu = ngspice(force_deck(folder, netlist_text, vdd))
    levels = force_levels(text)
    oscillator = Oscillator(folder, netlist_text, vdd)
    target = rules.target_count(N_TARGET)

    def search_frequency(band, level):
        return oscillator.frequencies(band, [level])[0]

    def gain_frequencies(band, held):
        # the gain run also gives the varactors' load on vctrl at all three levels
        return oscillator.frequencies(band, held, loads=levels)

    chosen = choose(search_frequency, gain_frequencies, levels, target)
    loads = oscillator.loads
    found = lock_point(levels, chosen["frequency"], N_TARGET * F_REF)
    if found is None:
        raise BenchError(f"band {chosen['band']} does not reach {N_TARGET * F_REF / 1e9:.4f} GHz between the force "
                         f"levels: {', '.join(f'{f / 1e9:.5f}' for f in chosen['frequency'])} GHz")
    vlock, kvco = found
    varactor = float(np.interp(vlock, levels, loads))
    icode = chosen["icode"]
    print("# run: forces (transistor bias and pump, out held near each force level)")
    for name, level in zip(("vlow", "vmid", "vhigh"), levels):
        print(f"{name}_v = {level:.6g}")
    print(f"# run: oscillator (transistor bias, oscillator and D1 load, filter on vctrl; each level its own "
          f"{RUN_TIME * 1e9:g} ns transient; band and code by benches/logic/rules.py)")
    for band in sorted(chosen["searched"]):
        print(f"search_band{band}_mhz = {chosen['searched'][band] / 1e6:.7g}")
    print(f"band = {chosen['band']}")
    for name, value, count in zip(("low", "mid", "high"), chosen["frequency"], chosen["counts"]):
        print(f"f_{name}_mhz = {value / 1e6:.7g}")
        print(f"count_{name} = {count}")
    print(f"lock_position_steps = {rules.lock_position(chosen['counts'], target):.6g}")
    print(f"icode = {icode}")
    print(f"icp_design_ua = {rules.icp_ua(icode):.6g}")
    print(f"vctrl_lock_v = {vlock:.6g}")
    print(f"kvco_mhz_v = {kvco / 1e6:.6g}")
    print(f"varactor_pf = {varactor * 1e12:.6g}")

    text, cpu = ngspice(pump_deck(folder, netlist_text, vdd, icode, vlock, varactor))
    names = [f"i_{state}_{label}" for label in ("lo", "hi") for state in ("idle", "up", "dn")]
    dc = values(text, names + ["lag_s", "edge_lag_s"])
    # each figure is the current the pump draws out of the held output
    ends = {}
    for label in ("lo", "hi"):
        idle = dc[f"i_idle_{label}"]
        ends[label] = {"up": idle - dc[f"i_up_{label}"], "dn": dc[f"i_dn_{label}"] - idle, "bleed": idle}
    check_currents(ends)
    share = (vlock - V_LOW) / (V_HIGH - V_LOW)
    at_lock = {key: ends["lo"][key] + share * (ends["hi"][key] - ends["lo"][key]) for key in ("up", "dn", "bleed")}
    lag = balance_lag(at_lock)
    if abs(lag - dc["lag_s"]) > 1e-12:
        raise BenchError(f"the deck set a lag of {dc['lag_s'] * 1e9:.4f} ns where its currents give {lag * 1e9:.4f} ns")

    wave = spur.read_wave(folder / "lock.txt", ("time", "v(vctrl)", "v(vcp)"))
    window = FIRST_EDGE + SETTLE_PERIODS / F_REF
    amplitudes, slope = spur.harmonics(wave["time"], wave["v(vctrl)"], window, 1 / F_REF, MEASURE_PERIODS)
    spurs = spur.spur_levels(amplitudes, kvco, F_REF)
    worst, harmonic = spur.worst_spur(spurs)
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
    print(f"spur_ref_dbc = {spurs[0]:.6g}")
    print(f"spur_dbc = {worst:.6g}")
    print(f"oscillator_runs = {oscillator.runs}")
    print(f"force_cpu_s = {force_cpu:.4g}")
    print(f"oscillator_cpu_s = {oscillator.cpu:.4g}")
    print(f"pump_cpu_s = {cpu:.4g}")
    print(f"cpu_s = {force_cpu + oscillator.cpu + cpu:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spur.SpurError, OSError, KeyError, ValueError) as exc:
        print(f"pump bench: {exc}", file=sys.stderr)
        sys.exit(1)
