#!/usr/bin/env python3
"""Restart error of the divider path: the first fb edge after a wake release against the locked loop's place.

The prescaler and program counter run as transistors from a CML stage at the oscillator's frequency, with the
reference's edge moved over one VCO cycle from one release to the next. The first count is the lock lag
rounded once, as the logic sets it, so each first fb edge is judged against the reference edge that released
the dividers plus one reference period and the lag. The deck counts a few whole cycles less than the wake
would, and its place moves by those cycles.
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
sys.path.insert(0, str(ROOT / "benches"))

import ngspice_run  # noqa: E402

F_REF = 100e6
N = 26                               # an integer ratio, so every reference period is a whole count
BLEED = 0.12                         # the lock lag, a share of the reference period
# Four phases keep the run near 2 CPU-minutes; the bound on the phases between them is a quarter cycle.
PHASES = 4
# The first fb edge comes the first count plus this many VCO cycles after the releasing reference edge:
# the catch, its resample and D2's start (doc/interfaces.md).
LATENCY = 4
# The deck's first count is this many cycles shorter than the wake's, with the same S. The counter runs
# synchronously from its first counted edge, so fb comes exactly that many VCO cycles earlier (phase 0 at tt
# read the same error to 0.1 ps with 25 and with 17 cycles), and each release runs 3 ns shorter.
SHORTENED = 8

# release timing in the run
START = 2.0e-9                       # the first release's rst fall; D1 runs from 0
REFERENCE_LEAD = 0.5e-9              # reference edge after rst falls
REFERENCE_HIGH = 2.0e-9
HOLD = 1.5e-9                       # rst high between releases, longer than the release flip-flops take to clear
FB_MARGIN = 0.8e-9                  # run on past the expected fb edge
# Against 5 ps steps, the errors read 1 ps late at 10 ps and 5 ps late at 20 ps (tt; 6 ps at fast), 13 ps
# late at 30 ps; 20 ps takes two thirds of the CPU of 10 ps.
MAX_STEP = 20e-12
EDGE = 15e-12                        # tanh time constant of the stimulus edges

TOP = [ROOT / "analog" / "top" / name for name in ("prescaler.sp", "divider.sp")]
REFERENCES = ("ib_d1", "ib_d2", "ib_c0", "ib_c1", "ib_c2", "ib_c3", "ib_c4", "ib_c5")
DRIVER = ROOT / "benches" / "div" / "driver.sp"
COLUMNS = ("time", "tank", "ref", "fb")


class RestartError(RuntimeError):
    """A run or a record that cannot be judged."""


def first_count(n=N, bleed=BLEED, latency=LATENCY, shortened=0):
    """P - 1 and S of the first count that puts the first fb edge one reference period and the lag after the
    releasing edge, rounded once to whole VCO cycles, less `shortened` cycles (whole P steps, so S is kept)."""
    if shortened % 4:
        raise RestartError(f"a first count shortened by {shortened} cycles changes S")
    cycles = round(n * (1 + bleed)) - latency - shortened
    p = -(-cycles // 4)
    s = 4 * p - cycles
    # the mux's mc runs two cycles behind the count, so the first two cycles cannot switch
    if not (s + 2 <= p <= 8):
        raise RestartError(f"first count {cycles} VCO cycles cannot be set (P {p}, S {s})")
    return p - 1, s


def place(n=N, bleed=BLEED, shortened=SHORTENED):
    """Time from the releasing reference edge to the deck's first fb edge in the locked loop."""
    return (n * (1 + bleed) - shortened) / (n * F_REF)


def release_edges(phases=PHASES, n=N):
    """Times of the releasing reference edges: each release a whole number of VCO cycles after the one before
    it plus 1/phases of a cycle, so the edges sweep one VCO cycle."""
    period = 1 / (n * F_REF)
    window = REFERENCE_LEAD + place(n) + FB_MARGIN + HOLD
    step = (np.ceil(window / period) + 1 / phases) * period
    return START + REFERENCE_LEAD + step * np.arange(phases)


def crossings(time, signal, level):
    """Rising crossings of a level, by linear interpolation."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - signal[index]) / (signal[index + 1] - signal[index]) * (time[index + 1] - time[index])


def judge(wave, vdd, releases, n=N, bleed=BLEED, shortened=SHORTENED):
    """Each release's first fb edge against the releasing reference edge, one reference period and the lag,
    less the cycles the deck's count leaves out.

    `releases` are the nominal reference edges; the measured edge is the first rising edge of ref within 0.2 ns
    of each. Returns the errors in seconds, in the order of the releases, and the VCO period measured."""
    if not 1.0 < vdd < 2.5:
        raise RestartError(f"supply {vdd} V out of range")
    time = wave["time"]
    period = 1 / (n * F_REF)
    tank = crossings(time, wave["tank"], 0.0)
    if len(tank) < 20:
        raise RestartError("the clock does not run")
    measured = float(np.median(np.diff(tank)))
    if abs(measured / period - 1) > 1e-3:
        raise RestartError(f"VCO period {measured * 1e12:.2f} ps, {period * 1e12:.2f} ps expected")
    refs = crossings(time, wave["ref"], vdd / 2)
    fbs = crossings(time, wave["fb"], vdd / 2)
    locked = place(n, bleed, shortened)
    errors = []
    for release in releases:
        near = refs[np.abs(refs - release) < 0.2e-9]
        if len(near) != 1:
            raise RestartError(f"no single reference edge near {release * 1e9:.3f} ns")
        later = fbs[fbs > near[0]]
        if not len(later) or later[0] > near[0] + locked + period * 4:
            raise RestartError(f"no fb edge after the release at {near[0] * 1e9:.3f} ns")
        errors.append(later[0] - near[0] - locked)
    return np.array(errors), measured


def figures(errors, period, phases=PHASES):
    """Worst error and a bound for the phases between the measured ones: between neighbouring phases the
    error moves by at most the phase step, apart from whole-cycle jumps."""
    errors = np.asarray(errors, float)
    if errors.size != phases or not np.all(np.isfinite(errors)):
        raise RestartError(f"{errors.size} errors for {phases} phases")
    worst = float(np.max(np.abs(errors)))
    return {"restart_error_ps": worst * 1e12,
            "restart_bound_ps": (worst + period / phases) * 1e12,
            "restart_mean_ps": float(np.mean(errors)) * 1e12,
            "restart_span_ps": float(np.ptp(errors)) * 1e12,
            "phases": [k / phases for k in range(phases)],
            "errors_ps": [float(e) * 1e12 for e in errors]}


def stepped_through_inverter(name, node, levels, cell="sky130_fd_sc_hd__inv_4"):
    """A smooth stepped source driving a kit inverter, so `node` takes the listed levels (time, 0 or 1).

    The steps are tanh edges of about 30 ps in a B source, which sets no breakpoints: a PWL corner at 71.565 ns
    stopped the slow run with the time step at 2.5e-23 s (doc/failures/div-restart-breakpoint.md)."""
    start = levels[0][1]
    terms = [f"{1 - start}"]
    for (_, before), (when, level) in zip(levels, levels[1:]):
        if level != before:
            sign = "-" if level > before else "+"
            terms.append(f"{sign} 0.5*(1+tanh((time-{when:.6e})/{EDGE:.1e}))")
    return [f"b{name} {name}_source 0 v={{vdd}}*({' '.join(terms)})",
            f"x{name} {name}_source 0 0 vdd vdd {node} {cell}"]


def kit_cells(folder, body, netlist):
    try:
        return ngspice_run.kit_cells(folder, body, Path(netlist).read_text(), "restart_cells.spice")
    except ngspice_run.KitCellError as error:
        raise RestartError(str(error)) from None


def bias_lines(netlist, used=REFERENCES):
    """The bias block with its power-down low, feeding the divider's references; its other outputs are sunk
    to ground, as a block's diode would take them."""
    found = re.search(r"(?im)^\.subckt\s+bias\s+(.*(?:\n\+.*)*)", Path(netlist).read_text())
    if not found:
        raise RestartError(f"{Path(netlist).name} has no bias subcircuit")
    ports = [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]
    missing = set(used) - set(ports)
    if missing or not {"vdd", "vss", "pd"} <= set(ports):
        raise RestartError(f"bias ports {' '.join(ports)} lack {' '.join(sorted(missing)) or 'vdd, vss or pd'}")
    nets = {"vss": "0", "pd": "low"}
    lines = [f"xbias {' '.join(nets.get(port, port) for port in ports)} bias"]
    lines += [f"vsink_{port} {port} 0 0" for port in ports
              if (port.startswith("ib_") or port == "tref") and port not in used]
    return lines


def deck(folder, header, netlist, vdd, phases=PHASES):
    """The restart deck and the nominal release edges."""
    releases = release_edges(phases)
    stop = releases[-1] + place() + FB_MARGIN
    p_m1, s = first_count(shortened=SHORTENED)
    rst, ref = [(0.0, 1)], [(0.0, 0)]
    for edge in releases:
        rst.append((edge - REFERENCE_LEAD, 0))
        ref.append((edge, 1))
        # ref falls long before the first fb edge, which rela has caught by then
        ref.append((edge + REFERENCE_HIGH, 0))
        rst.append((edge + place() + FB_MARGIN, 1))
    codes = {"p0": 0, "p1": 1, "p2": 1, "s0": 0, "s1": 1}
    codes |= {f"pre_p{k}": (p_m1 >> k) & 1 for k in range(3)} | {f"pre_s{k}": (s >> k) & 1 for k in range(2)}
    # The references come from the bias block, whose current follows the poly resistors as the CML loads
    # do. Fixed 20 uA sources left D2 with a 0.28 V swing at fast and 125 C, too small for the converters.
    body = ["vlow low 0 0", "vhigh high 0 {vdd}",
            "* references",
            *bias_lines(netlist),
            "xen low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1",
            "* the oscillator's frequency through the CML stage",
            f"vsp sps 0 sin(1.2 0.4 {N * F_REF:.6e} 0 0 0)",
            f"vsn sns 0 sin(1.2 0.4 {N * F_REF:.6e} 0 0 180)",
            "rsp sps sp 50", "rsn sns sn 50",
            "xdrive vdd 0 sp sn p n div_driver",
            "* divider and its loads",
            "xdiv vdd 0 p n d1qp d1qn ph0 fb cntclk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst en",
            "+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 divider",
            "cw_d1qp d1qp 0 7f", "cw_d1qn d1qn 0 7f", "cw_ph0 ph0 0 5f",
            "xpfd fb high high 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1", "cw_fb fb 0 10f",
            "xcnt cntclk 0 0 vdd vdd cntclk_bar sky130_fd_sc_hd__inv_1",
            f"* codes at N = {N}, first count {4 * (p_m1 + 1) - s} VCO cycles, {SHORTENED} fewer than the wake's"]
    body += [f"xtie_{name} {'low' if value else 'high'} 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1"
             for name, value in codes.items()]
    body += ["* hold and release, and the reference edges that release"]
    body += stepped_through_inverter("rst", "rst", rst) + stepped_through_inverter("ref", "ref", ref)
    body += ["cw_ref ref 0 20f"]
    # rshunt lets the operating point converge at fast, where gmin and source stepping failed
    body += [".option method=trap klu rshunt=1e10",
             ".control", "set num_threads=1", f"tran 2p {stop:.4e} 0 {MAX_STEP:.3e}",
             "let tank = v(p) - v(n)", "set wr_singlescale", "set wr_vecnames",
             "wrdata restart_wave.txt tank v(ref) v(fb)", ".endc"]
    cells = kit_cells(folder, body, netlist)
    text = ["restart error of the divider path", f".include {header}", f".include {netlist}", f".include {cells}",
            f".include {DRIVER}", *(f".include {path}" for path in TOP), "vdd vdd 0 {vdd}", *body, ".end", ""]
    return "\n".join(text), releases


ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|.*simulation\(s\) aborted.*", re.M)


def read_wave(path):
    """The run's table as arrays; a missing, short or garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise RestartError(f"{path.name}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise RestartError(f"{path.name}: fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise RestartError(f"{path.name}: a row that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise RestartError(f"{path.name}: rows of unequal length or values that are not finite")
    column = {"time": "time", "tank": "tank", "ref": "v(ref)", "fb": "v(fb)"}
    missing = [name for name in column.values() if name not in names]
    if missing:
        raise RestartError(f"{path.name}: missing columns {', '.join(missing)}")
    return {key: data[:, names.index(name)] for key, name in column.items()}


def restart_error(folder, header, netlist, vdd, corner):
    """Run the divider path at this corner and return the restart figures (ps), each phase's error and the
    CPU seconds of the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, releases = deck(folder, header, netlist, vdd)
    path = folder / "restart.sp"
    path.write_text(text)
    log = folder / "restart.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    output = log.read_text(errors="replace")
    problem = ERROR_LINE.search(output)
    if os.waitstatus_to_exitcode(status) != 0 or problem:
        raise RestartError(f"ngspice failed on {path.name} at {corner}: "
                           f"{problem.group(0).strip() if problem else 'exit ' + str(os.waitstatus_to_exitcode(status))}")
    errors, period = judge(read_wave(folder / "restart_wave.txt"), vdd, releases)
    result = figures(errors, period)
    p_m1, s = first_count()
    result |= {"corner": corner, "first_count": 4 * (p_m1 + 1) - s, "shortened": SHORTENED,
               "lag_cycles": N * BLEED, "cpu_s": usage.ru_utime + usage.ru_stime}
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    result = restart_error(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "tt"))
    for name, value in result.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")
    print("# phase errors_ps: " + " ".join(f"{p:.3f}:{e:.1f}" for p, e in zip(result["phases"], result["errors_ps"])))


if __name__ == "__main__":
    try:
        main()
    except (RestartError, OSError, KeyError, ValueError) as exc:
        print(f"restart: {exc}", file=sys.stderr)
        sys.exit(1)
