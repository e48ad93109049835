#!/usr/bin/env python3
"""Closed-loop bench: band, pump code and fits at this corner, then the split run and its judgement.

The whole transistor loop takes hours a corner (doc/runtime.md), so the bench runs the specification's split
run. ECHLO_LOOP_MODE chooses another run: whole (the whole transistor loop for ECHLO_WHOLE_US, default 3.5),
timing (the same for ECHLO_WHOLE_US, default 0.06, only timed), fit or settle (stop after the fits or after the
settling run).
"""
from __future__ import annotations

import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT))

import agreement  # noqa: E402
import ngspice_run  # noqa: E402
import cosim  # noqa: E402
import measure  # noqa: E402
import parts  # noqa: E402
import shortrun  # noqa: E402

# frequency plan
F_REF = 100e6
N_INT = 26
FRAC_CODE = 367002                   # 0.35 × 2^20
FRAC = FRAC_CODE / 2**20
N_TARGET = N_INT + FRAC
RESET_MODULUS = 26                   # the modulator's reset code, P = 7 and S = 2
PRESET_COUNT = (6, 2)                # first count after release, P - 1 and S: 4P - S = 26 VCO cycles

# control range
V_LOW, V_HIGH = 0.3, 1.4

# Starting error of the settling and whole runs: every filter node 30 mV under the fitted lock voltage and fb
# behind the lag that the pump transfer run finds. The phase step is chosen at the corner by the phase-domain
# model, with this run's measured parameters, so that the slow mode of the R1 C1 zero starts near rest: the model's
# trend over the judged window is found at two steps and interpolated to zero. With a fixed 2 ns step the
# settling run's trend at 2.6 us was -3.7 ps at tt, +2.9 ps at fast and -10.9 ps at slow (over the 5 ps bound),
# where the model gave -3.0, +5.3 and -9.5 ps. The step stays between 1 and 3.5 ns, at least the 1 ns of design
# review R7. The modulator's first periods after reset pull fb about 0.5 ns the other way.
VCTRL_OFFSET = -0.030
PHASE_STEPS = (-1.5e-9, -3.0e-9)     # fb this much ahead of the lock's lag (negative: behind), to interpolate
PHASE_STEP_RANGE = (-3.5e-9, -1.0e-9)

# The ten transistor cycles start from the settling run's final filter state and phase offset, and the
# reference steps by +100 ps from its second edge and by -200 ps from its sixth (design review U4).
SHORT_CYCLES = 10
SHORT_STEPS = ((1, 100e-12), (5, -200e-12))
# the net charge after a step must cancel it and be at least this share of what the step alone asks
CORRECTION_SHARE = 0.5
# largest gaps between the settling run's end and the ten cycles' start
START_VCTRL_GAP = 2e-3
START_LAG_GAP = 20e-12

# timing
RELEASE = 12e-9                      # divider and modulator reset released, the tank running since 0
CATCH_EDGE = RELEASE + 2e-9          # the reference edge whose catch releases the dividers (pcount)
ENABLE_LEAD = 5e-9                   # pump enabled on the reference's falling edge before its first edge
FIT_HALF_SPAN = 0.2                  # fit points about the lock estimate; the settling run must stay inside
FIT_POINTS = 5
LEVEL_TIME = 5e-9                    # each vctrl level's run: the tank's start, then the level's timed part
LEVEL_WINDOW = 3e-9                  # frequency timed over the run's last part
START_TIME = 10e-9                   # tank start-up
DIVIDER_STOP = CATCH_EDGE + 16e-9    # past the first fb edge: the catch, the preset count and the latency
DIVIDER_REFERENCE = CATCH_EDGE + np.arange(3) / F_REF   # the divider run's reference, from the catch
MAX_STEP = 7e-12                     # about 50 steps a VCO cycle
SETTLE_STOP = 2.6e-6
SETTLE_MAX_STEP = 200e-12            # 50 steps a reference cycle; edges set their own steps
READ_DELAY = 1.5e-9                  # filter charge read this long after an fb edge, the pulse over

TOP = [ROOT / "analog" / "top" / name for name in ("prescaler.sp", "divider.sp", "pll_core.sp")]
BEHAVIOURAL = ROOT / "benches" / "models" / "vco_div_behav.sp"
TANK_COLUMNS = ("v(xcore.p)", "v(xcore.n)")
# the tank starts 100 mV apart about its running common mode (the NMOS pair's gate, about 0.53 V), which does
# not follow vdd; a start at the idle common mode misreads the frequency for tens of ns
TANK_START = (0.585, 0.485)


class BenchError(RuntimeError):
    """A simulation or measurement that could not run."""


# ---------------------------------------------------------------- deck parts

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def driven(named, vdd, cell="sky130_fd_sc_hd__inv_1"):
    """Static inputs from sources through kit inverters (a low source sets a bit)."""
    lines = ["vtie0 tie0 0 0", f"vtie1 tie1 0 {vdd}"]
    lines += [f"xtie_{name} tie{1 - value} 0 0 vdd vdd {name} {cell}" for name, value in named.items()]
    return lines


def band_bits(band):
    return {f"b{k}": v for k, v in enumerate(bits(band, 5))}


def pump_bits(icode):
    return {f"i{k}": v for k, v in enumerate(bits(icode, 5))}


def core_inputs(band, icode, pre):
    named = band_bits(band) | pump_bits(icode)
    named |= {f"pre_p{k}": v for k, v in enumerate(bits(pre[0], 3))} | {f"pre_s{k}": v for k, v in enumerate(bits(pre[1], 2))}
    return named | {"pd": 0, "en": 1, "force": 0, "force_low": 0, "force_high": 0, "gate_en": 1}


def constant_codes(p_m1=6, s=2):
    """Counter codes held at one modulus, N = 4P - S (26 by default)."""
    return dict(zip(("p0", "p1", "p2"), bits(p_m1, 3))) | dict(zip(("s0", "s1"), bits(s, 2)))


def modulator(folder, corner_name, delay, buffered=True):
    """The co-simulated MASH, clocked by fb, driving the counter codes (through kit inverters)."""
    model, instance = cosim.compile_modulator(folder, FRAC_CODE, n_int=N_INT - 25, dither=1,
                                              fb="fb_digital", rst_n="rst_digital",
                                              delay=delay)
    lines = ["* modulator in d_cosim", model, instance,
             "abridge [fb rst_n] [fb_digital rst_digital] threshold",
             ".model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
             ".model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p"]
    names = ("p2", "p1", "p0", "s1", "s0")
    if not buffered:
        return lines + [f"adriver [{' '.join(f'{n}_digital' for n in names)}] [{' '.join(names)}] driver"]
    lines.append(f"adriver [{' '.join(f'{n}_digital' for n in names)}] [{' '.join(f'{n}_drive' for n in names)}] driver")
    for name in names:
        lines += [f"x{name}a {name}_drive 0 0 vdd vdd {name}_bar sky130_fd_sc_hd__inv_2",
                  f"x{name}b {name}_bar 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_2",
                  f"cw_{name} {name} 0 10f"]
    return lines


def reference_edges(first, count, steps=()):
    """Rising edges of the reference: one a period from `first`, each step moving every edge from its index on."""
    edges = first + np.arange(count) / F_REF
    for index, delay in steps:
        edges[index:] += delay
    return edges


# The reference reaches its node through two kit inverters. Decks that place the node's edges to a few ps (the
# ten cycles, the whole loop) take the delay that the divider run measured on the same node and load, at the
# corner; the others take this estimate and time the node itself. With the estimate the first compared edge
# came 31 ps late at tt and about 50 ps late at slow (doc/failures/loop-short-start-lag.md).
REF_BUFFER = 60e-12


def reference_source(vdd, edges, slope=50e-12, name="ref", delay=REF_BUFFER):
    """A PWL square wave through two kit inverters, placed so that the node rises at `edges` if the inverters
    take `delay`."""
    points = [(0.0, 0.0)]
    for edge in edges:
        rise = edge - delay
        fall = rise + 0.5 / F_REF
        points += [(rise - slope / 2, 0.0), (rise + slope / 2, vdd), (fall - slope / 2, vdd), (fall + slope / 2, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return [f"v{name} {name}_src 0 pwl({text})",
            f"x{name}a {name}_src 0 0 vdd vdd {name}_bar sky130_fd_sc_hd__inv_2",
            f"x{name}b {name}_bar 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_4",
            f"cw_{name} {name} 0 20f"]


def reset_lines(vdd):
    """Divider and modulator reset, released at RELEASE, from a source through kit inverters."""
    return [f"vrst rst_src 0 pwl(0 0 {RELEASE - 0.1e-9:.4e} 0 {RELEASE:.4e} {vdd})",
            "xrsta rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4",
            "xrstb rst_src 0 0 vdd vdd rst_n_bar sky130_fd_sc_hd__inv_1",
            "xrstc rst_n_bar 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1"]


def pump_enable_lines(vdd, at):
    """Pump and PFD enable, rising at `at` (a falling edge of the reference), through a kit inverter."""
    return [f"vpump pump_en_bar 0 pwl(0 {vdd} {at - 50e-12:.6e} {vdd} {at + 50e-12:.6e} 0)",
            "xpump pump_en_bar 0 0 vdd vdd pump_en sky130_fd_sc_hd__inv_1"]


def kit_cells(folder, body, netlist):
    try:
        return ngspice_run.kit_cells(folder, body, Path(netlist).read_text())
    except ngspice_run.KitCellError as error:
        raise BenchError(str(error)) from None


def library():
    return parts.Library(os.environ["SIGNOFF_NETLIST"], *TOP)


def write_deck(folder, name, title, body, extra=()):
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = kit_cells(folder, body, netlist)
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", f".include {cells}",
            *(f".include {path}" for path in (*TOP, *extra)), "vdd vdd 0 {vdd}", *body, ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


# Decks with the transistor oscillator use the Sparse solver: under KLU the kit varactor's internal nodes
# went out of range (cosh of 1.8e5) at a 25 fs step forced by a code change from d_cosim, at 72 ns of the
# short run at tt, and the step collapsed (doc/failures/loop-varactor-klu.md, div-klu-varactor-step.md).
OSCILLATOR_METHOD = ".option method=trap sparse"
# The whole core's operating point fails gmin and source stepping at fast with ngspice's default 1e-12 S
# junction conductance; 1e-10 S converges it and moves the tank by 4 kHz at tt (2.635958 against 2.635954 GHz,
# one fit level). The plain Newton iteration that ngspice tries first throws the varactor's cosh out of range
# from the all-zero start; noopiter goes straight to gmin stepping, which completes at tt and fast
# (doc/failures/loop-short-start-step.md). No rshunt: 10 GOhm shunts on every node reach the kit varactor's
# internal nodes and the tank then ran about 190 MHz fast.
CORE_METHOD = ".option method=trap sparse gmin=1e-10 noopiter"


def transient(stop, max_step, saved, table, method=OSCILLATOR_METHOD, measures=()):
    return [method, f".save {saved}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"tran 2p {stop:.4e} 0 {max_step:.3e}", f"wrdata {table} {saved}", *measures, ".endc"]


# ---------------------------------------------------------------- running

def ngspice(path):
    """Run a deck; return its output and the CPU seconds of the ngspice process."""
    try:
        return ngspice_run.run_deck(path)
    except ngspice_run.NgspiceError as exc:
        raise BenchError(str(exc)) from None


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def values(text, names):
    """Values printed as `name = number`, each exactly once; anything else is an error."""
    found = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not matches:
            raise BenchError(f"ngspice printed no value for {name}")
        if len(set(matches)) > 1:
            raise BenchError(f"ngspice printed {name} more than once, with different values")
        if not re.fullmatch(NUMBER, matches[0]):
            raise BenchError(f"{name} = {matches[0]} is not a number")
        value = float(matches[0])
        if not np.isfinite(value):
            raise BenchError(f"{name} = {matches[0]} is not finite")
        found[name] = value
    return found


class Runs:
    """The bench's ngspice runs, with their CPU time kept by stage."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.cpu = {}
        self.each = []

    def run(self, stage, path):
        text, cpu = ngspice(path)
        self.cpu[stage] = self.cpu.get(stage, 0.0) + cpu
        self.each.append((Path(path).stem, cpu))
        return text

    def name(self, stage, band):
        return f"{stage}_band{band}_{len(self.each)}"


# ---------------------------------------------------------------- corner set-up: kit timing, vmid

def timing_deck(folder, vdd):
    """Clock to output of the modulator's flip-flop (kit dfrtp_1) and the delay of the fb buffer that the
    behavioural divider drives (kit inv_2 then inv_4 into the PFD's clock pin, from a 300 ps ramp as the
    model's own), at this corner."""
    body = ["* modulator flip-flop: D toggles between clocks, Q into a code buffer and its route",
            f"vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)",
            "xclka clk_src 0 0 vdd vdd clk_bar sky130_fd_sc_hd__inv_1",
            "xclkb clk_bar 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2",
            f"vdata data_src 0 pulse(0 {vdd} 0 50p 50p 9.95n 20n)",
            "xdata data_src 0 0 vdd vdd data sky130_fd_sc_hd__inv_1",
            "xff clk data tie1 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1",
            "xqload q 0 0 vdd vdd q_bar sky130_fd_sc_hd__inv_2", "cw_q q 0 10f",
            "* fb buffer of the behavioural divider, loaded as in the settling run",
            f"vraw raw 0 pwl(0 0 30n 0 30.3n {vdd} 40n {vdd} 40.3n 0)",
            "xbuffer raw 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_2",
            "xdriver fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_4",
            "xpfdclk fb tie1 tie1 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1", "cw_fb fb 0 10f"]
    body += driven({}, vdd)
    half = vdd / 2
    body += [".option method=trap", ".control", "set num_threads=1", "tran 2p 32n 0 5p",
             f"meas tran clk_rise when v(clk)={half} rise=2",
             f"meas tran q_rise when v(q)={half} rise=1 td=10n",
             f"meas tran clk_fall_edge when v(clk)={half} rise=3",
             f"meas tran q_fall when v(q)={half} fall=1 td=20n",
             f"meas tran raw_rise when v(raw)={half} rise=1",
             f"meas tran fb_rise when v(fb)={half} rise=1",
             "let q_up = q_rise - clk_rise", "let q_down = q_fall - clk_fall_edge",
             "let buffer = fb_rise - raw_rise",
             "echo clock_to_q_rise = $&q_up", "echo clock_to_q_fall = $&q_down", "echo fb_buffer = $&buffer",
             ".endc"]
    return write_deck(folder, "kit_timing", "kit timing at this corner", body)


FORCES = ("force_low", "force", "force_high")
IDLE = {"pd": 0, "pump_en": 0, "force": 0, "force_low": 0, "force_high": 0, "up": 0, "dn": 0, "upb": 1, "dnb": 1}


def force_deck(folder, vdd, lib):
    """The pump's three force levels at this corner. Each force in turn ties out, held by a source, to its level
    on the ladder; the level is where the held source carries no current, found between two held voltages
    (the force switch and ladder are linear there). out is never left to the force alone, where the kit
    resistor's model admits operating points far outside the rails (doc/failures/pump-force-operating-point.md)."""
    body = ["* pump with its output held", *lib.bias({"ib_cp"}),
            lib.place("xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"), "vhold vcp 0 0.85",
            *(f"v{name} {name}_src 0 0" for name in FORCES),
            *(f"x{name}a {name}_src 0 0 vdd vdd {name}_bar sky130_fd_sc_hd__inv_1" for name in FORCES),
            *(f"x{name}b {name}_bar 0 0 vdd vdd {name} sky130_fd_sc_hd__inv_1" for name in FORCES)]
    body += driven(pump_bits(13) | {name: value for name, value in IDLE.items() if name not in FORCES}, vdd)
    control = [".control", "set num_threads=1"]
    for name, ratio in zip(FORCES, (13 / 36, 17 / 36, 21 / 36)):
        guess = ratio * vdd
        control += [f"alter v{name} dc = {vdd}"]
        for side, held in (("below", guess - 0.02), ("above", guess + 0.02)):
            control += [f"alter vhold dc = {held:.5f}", "op", f"let i_{name}_{side} = i(vhold)",
                        f"echo {name}_{side}_v = {held:.5f}", f"echo {name}_{side}_a = $&i_{name}_{side}"]
        control += [f"alter v{name} dc = 0"]
    return write_deck(folder, "force_levels", "the pump's force levels at this corner", body + control + [".endc"])


def force_levels(runs, vdd, lib):
    """(low, mid, high) force levels in volts."""
    text = runs.run("setup", force_deck(runs.folder, vdd, lib))
    names = [f"{name}_{side}_{unit}" for name in FORCES for side in ("below", "above") for unit in ("v", "a")]
    found = values(text, names)
    levels = []
    for name in FORCES:
        (v0, i0), (v1, i1) = ((found[f"{name}_{side}_v"], found[f"{name}_{side}_a"]) for side in ("below", "above"))
        if not i1 != i0:
            raise BenchError(f"{name}: the held source's current does not move with its voltage")
        level = v0 - i0 * (v1 - v0) / (i1 - i0)
        if not v0 - 0.1 < level < v1 + 0.1:
            raise BenchError(f"{name}: level {level:.4f} V lies far from its ladder ratio")
        levels.append(level)
    if not (V_LOW < levels[0] < levels[1] < levels[2] < V_HIGH):
        raise BenchError(f"force levels {levels} are not in order inside the control range")
    return tuple(levels)


def setup(runs, vdd, lib):
    found = values(runs.run("setup", timing_deck(runs.folder, vdd)),
                   ("clock_to_q_rise", "clock_to_q_fall", "fb_buffer"))
    for name, value in found.items():
        if not 5e-12 < value < 5e-9:
            raise BenchError(f"{name} = {value:.4g} s is not a gate delay")
    levels = force_levels(runs, vdd, lib)
    return {"vmid": levels[1], "force_levels": levels, "modulator_delay": max(found["clock_to_q_rise"], found["clock_to_q_fall"]),
            "fb_buffer": found["fb_buffer"], "reset_delay": reset_delay(runs, vdd)}


def reset_delay(runs, vdd):
    """The PFD's reset delay at this corner: the DN pulse's width with fb lagging, from the model bench's
    detector deck (PFD loaded by the pump's steering switches)."""
    model_decks = parts.load_script("model_decks", ROOT / "benches" / "model" / "decks.py")
    decks = model_decks.Decks(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    path = runs.folder / "detector.sp"
    path.write_text(decks.detector_deck())
    found = re.findall(rf"^detector\s+({NUMBER})\s+({NUMBER})\s*$", runs.run("setup", path), re.M)
    if len(found) != 1:
        raise BenchError("the detector deck printed no pulse widths")
    up, dn = (float(value) for value in found[0])
    if not 0 < dn < up < 5e-9:
        raise BenchError(f"detector widths up {up:.4g} s, dn {dn:.4g} s")
    return dn


# ---------------------------------------------------------------- oscillator runs

# Each level is its own transient from its own operating point. A vctrl step within a run leaves the varactor
# gates and taps settling for tens of ns (vco-bench-vctrl-step.md): levels stepped every 5 ns read 3.4 MHz low
# at tt against a held level. vctrl reaches the varactors through the filter as in the loop, so the tank's
# ripple on it is the loop's: held stiff, the tank ran another 1.5 MHz slower (loop-fit-held-levels.md). The
# 200 Ohm source sets the level's mean within a nanosecond.
CONTROL_OHM = 200


def oscillator_deck(folder, name, vdd, lib, band, levels):
    """Transistor bias, oscillator, D1 (the tank's real load) and the filter on vctrl, one transient a level."""
    stop = START_TIME + LEVEL_TIME
    body = ["* oscillator with D1 running as its load",
            *lib.bias({"ib_vco", "ib_d1", "tref"}),
            "xcoil 0 p n coil", lib.place("xvco", "vco", vss="0", ib="ib_vco"),
            "cw_p p 0 10f", "cw_n n 0 10f",
            lib.place("xd1", "cml_div2", vss="0", inp="p", inn="n", ip="d1ip", **{"in": "d1in"},
                      qp="d1qp", qn="d1qn", rst="rst", en="en", ib="ib_d1"),
            "cw_d1ip d1ip 0 15f", "cw_d1in d1in 0 15f", "cw_d1qp d1qp 0 10f", "cw_d1qn d1qn 0 10f",
            lib.place("xlpf", "lpf", vss="0", vcp="vcp_held"), "cw_vctrl vctrl 0 20f",
            f"vcontrol control 0 dc {levels[0]:.5f}", f"rcontrol control vctrl {CONTROL_OHM}"]
    body += driven(band_bits(band) | {"pd": 0, "en": 1, "rst": 0}, vdd)
    body += [f".ic v(p)={TANK_START[0]} v(n)={TANK_START[1]}", OSCILLATOR_METHOD, ".save v(p) v(n)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(levels):
        body += [f"alter vcontrol dc={level:.5f}", f"tran 2p {stop:.4e} 0 {MAX_STEP:.3e}",
                 f"wrdata {name}_{index}.txt v(p) v(n)", "destroy all"]
    body += [".endc"]
    return write_deck(folder, name, f"oscillator, band {band}", body), stop


def level_frequency(wave, stop):
    """Tank frequency over the last LEVEL_WINDOW of a level's run."""
    edges = shortrun.tank_edges(wave["time"], wave["v(p)"], wave["v(n)"])
    inside = edges[(edges > stop - LEVEL_WINDOW) & (edges <= stop)]
    if len(inside) < 4:
        raise BenchError(f"only {len(inside)} tank edges in the level's window")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def oscillator(runs, stage, vdd, lib, band, levels):
    name = runs.name(stage, band)
    path, stop = oscillator_deck(runs.folder, name, vdd, lib, band, levels)
    runs.run(stage, path)
    return np.array([level_frequency(measure.read_wave(runs.folder / f"{name}_{index}.txt", ("time", "v(p)", "v(n)")),
                                     stop) for index in range(len(levels))])


# ---------------------------------------------------------------- band, pump code and lock point

def choose(runs, vdd, lib, levels, n_target=N_TARGET):
    """Band and pump code by the logic's own rules (benches/logic/rules.py, reading rtl/echlo_pkg.sv), on
    counts of the transistor oscillator's frequency at this corner, with vctrl at the pump's own three force
    levels as the calibration holds it. A window's count is the whole cntclk cycles that it holds."""
    low_level, vmid, high_level = levels
    import rules

    def count(frequency, window):
        return int(np.floor(rules.expected_count(frequency, window)))

    counted = {}

    def count_at_band(band):
        if band not in counted:
            counted[band] = count(oscillator(runs, "search", vdd, lib, band, [vmid])[0], rules.SEARCH_WINDOW)
        return counted[band]

    target = rules.target_count(n_target)
    band = rules.search(count_at_band, target)
    points = np.array([low_level, vmid, high_level])
    frequency = oscillator(runs, "gain", vdd, lib, band, list(points))
    counts = tuple(count(value, rules.GAIN_WINDOW) for value in frequency)
    if not rules.reaches(counts, target):
        raise BenchError(f"band {band} does not reach N = {n_target} inside the control range at this corner "
                         f"(cal_fail; gain counts {counts})")
    return {"band": band, "icode": rules.gain_code(counts, target), "searched": dict(counted),
            "gain_points": points, "gain_frequency": frequency, "gain_counts": counts}


def lock_voltage(points, frequency, target):
    """vctrl where a quadratic through the measured points reaches the target frequency, inside the fitted
    span (no extrapolation, design review T8), with the quadratic's coefficients about the span's centre."""
    points, frequency = np.asarray(points, float), np.asarray(frequency, float)
    if len(points) < 3 or len(points) != len(frequency):
        raise BenchError(f"oscillator fit needs three or more points, got {len(points)} and {len(frequency)}")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BenchError(f"oscillator fit needs positive frequencies, got {list(frequency)}")
    low, high = float(points.min()), float(points.max())
    centre = 0.5 * (low + high)
    coefficients = np.polyfit(points - centre, frequency, 2)
    roots = [r.real + centre for r in np.roots(coefficients - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if low <= r <= high]
    if not inside:
        raise BenchError(f"{target / 1e9:.4f} GHz is not reached inside the fitted span {low:.3f} to "
                         f"{high:.3f} V (f = {', '.join(f'{f / 1e9:.4f}' for f in frequency)} GHz)")
    return min(inside, key=lambda r: abs(r - centre)), coefficients, centre


def fit_points(estimate):
    """Points spanning the settling run's swing about the lock estimate, inside the control range."""
    low = max(V_LOW, estimate - FIT_HALF_SPAN)
    high = min(V_HIGH, estimate + FIT_HALF_SPAN)
    return np.round(np.linspace(low, high, FIT_POINTS), 4)


def fit(runs, vdd, lib, chosen, target):
    """f(vctrl) of the chosen band about its lock point, from the transistor oscillator with D1 as its load."""
    estimate, _, _ = lock_voltage(chosen["gain_points"], chosen["gain_frequency"], target)
    points = fit_points(estimate)
    frequency = oscillator(runs, "fit", vdd, lib, chosen["band"], list(points))
    vlock, (k2, k1, f0), centre = lock_voltage(points, frequency, target)
    return {"vctrl_lock": vlock, "kvco": 2 * k2 * (vlock - centre) + k1, "f0": f0, "k1": k1, "k2": k2,
            "centre": centre, "span": (float(points.min()), float(points.max())),
            "points": points, "frequency": frequency}


# ---------------------------------------------------------------- divider latency, loads and pump currents

def divider_deck(folder, vdd, lib, band, icode, vctrl):
    """The whole analog core with the pump off, vctrl held through the filter and the codes at N = 26: the
    first fb edge after release, the divider's latency and the reference's buffer delay on the same nodes and
    loads as the ten cycles (the prescaler alone put fb 21 ps later than the core at tt,
    doc/failures/loop-short-start-lag.md)."""
    body = core_lines(lib, band, icode, vdd, constant_codes() | {"pump_en": 0})
    body += [f"vcontrol control 0 dc {vctrl:.5f}", f"rcontrol control vctrl {CONTROL_OHM}"]
    body += reset_lines(vdd) + reference_source(vdd, DIVIDER_REFERENCE)
    half = vdd / 2
    saved = "v(ref) v(fb) v(xcore.xdiv.d1) " + " ".join(TANK_COLUMNS + CATCH_NODES)
    body += [f".ic v(xcore.p)={TANK_START[0]} v(xcore.n)={TANK_START[1]}"]
    body += transient(DIVIDER_STOP, MAX_STEP, saved, "divider_wave.txt", CORE_METHOD,
                      measures=[f"meas tran fb_first when v(fb)={half} rise=1"])
    return write_deck(folder, "divider_fit", f"analog core, pump off, vctrl held at {vctrl:.3f}", body)


# the release latch in pcount: the reference delayed by two inverters, sampled on the rising edges of the two
# delayed D1 clocks by the flip-flops a and b; the first of their outputs to rise marks the catch
CATCH_NODES = ("v(xcore.xdiv.xcount.refd)", "v(xcore.xdiv.xcount.cka_s)", "v(xcore.xdiv.xcount.ckb_s)",
               "v(xcore.xdiv.xcount.rela)", "v(xcore.xdiv.xcount.relb)")


def catch_shift(wave, vdd, reference_edge):
    """How far to move the catch's reference edge so that the delayed reference rises halfway between the sample
    that caught it and the sample before, keeping the same catch: the transistor decks that release the dividers
    on a reference edge then catch the same D1 edge as this run, with half a VCO cycle of margin either way.
    The catching sample is read from the flip-flop that rose first, not taken as the first sample after the
    delayed reference, since a reference that rises inside a flip-flop's setup time is caught one sample later.
    Returns (shift, margin)."""
    half, arm = measure.EDGE_LEVEL * vdd, measure.ARM_LEVEL * vdd
    time = wave["time"]
    refd, clock_a, clock_b, out_a, out_b = CATCH_NODES
    delayed = measure.rising_edges(time, wave[refd], half, arm)
    delayed = delayed[delayed > reference_edge]
    if len(delayed) == 0:
        raise BenchError("the delayed reference never rose after the catch edge")
    rises = {}
    for clock, out in ((clock_a, out_a), (clock_b, out_b)):
        edges = measure.rising_edges(time, wave[out], half, arm)
        edges = edges[edges > delayed[0]]
        if len(edges):
            rises[clock] = edges[0]
    if not rises:
        raise BenchError("neither release flip-flop rose after the delayed reference")
    clock = min(rises, key=rises.get)
    own = measure.rising_edges(time, wave[clock], half, arm)
    own = own[own < rises[clock]]
    if len(own) == 0 or own[-1] <= delayed[0]:
        raise BenchError("the release flip-flop rose with no sample after the delayed reference")
    catching = own[-1]
    samples = np.sort(np.concatenate([measure.rising_edges(time, wave[node], half, arm) for node in (clock_a, clock_b)]))
    caught = int(np.searchsorted(samples, catching))
    if caught == 0:
        raise BenchError("no sample of the release latch before the catching one")
    before = samples[caught - 1]
    return 0.5 * (before + catching) - delayed[0], 0.5 * (catching - before)


def latest_before(edges, times):
    """For each time, the last edge at or before it."""
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0):
        raise BenchError("an edge has no earlier edge to time it from")
    return edges[index]


def divider(runs, vdd, lib, band, icode, vctrl):
    """First fb edge after release, the divider's latency from the tank's edge to fb, the catch's reference
    edge and the reference buffer's delay, at this corner.

    The latency is the tank's edge to the D1 edge that retimes fb, plus that D1 edge to fb; each part is
    shorter than its clock's period, so each is timed from the latest edge before."""
    text = runs.run("divider", divider_deck(runs.folder, vdd, lib, band, icode, vctrl))
    found = values(text, ("fb_first",))
    wave = measure.read_wave(runs.folder / "divider_wave.txt",
                             ("time", "v(ref)", "v(fb)", "v(xcore.xdiv.d1)") + TANK_COLUMNS + CATCH_NODES)
    time = wave["time"]
    half, arm = measure.EDGE_LEVEL * vdd, measure.ARM_LEVEL * vdd
    delay, catch = reference_delay(measure.rising_edges(time, wave["v(ref)"], half, arm),
                                   DIVIDER_REFERENCE, time[-1])
    shift, margin = catch_shift(wave, vdd, catch - 0.1e-9)
    fb = measure.rising_edges(time, wave["v(fb)"], half, arm)
    d1_rising = measure.rising_edges(time, wave["v(xcore.xdiv.d1)"], half, arm)
    d1_falling = -measure.rising_edges(time[::-1] * -1, wave["v(xcore.xdiv.d1)"][::-1], half, arm)[::-1]
    d1 = np.sort(np.concatenate((d1_rising, d1_falling)))
    tank = shortrun.tank_edges(time, *(wave[column] for column in TANK_COLUMNS))
    if len(fb) != 1 or abs(fb[0] - found["fb_first"]) > 5e-12:
        raise BenchError(f"divider run: {len(fb)} fb edges, the first at {found['fb_first']:.4e} s")
    retiming = latest_before(d1, fb)
    latency = (retiming - latest_before(tank, retiming)) + (fb - retiming)
    return {"fb_first": found["fb_first"], "latency": float(latency[0]), "catch": catch + shift,
            "catch_shift": shift, "catch_margin": margin, "ref_delay": delay}


def reference_delay(node_edges, placed, stop):
    """The reference buffer's delay, from the node's rising edges against the edges placed with REF_BUFFER,
    and the node's first edge (the catch). Every placed edge inside the run must have its node edge."""
    placed = np.asarray(placed, float)
    placed = placed[placed + 0.5e-9 < stop]
    node_edges = np.asarray(node_edges, float)
    if len(placed) == 0 or len(node_edges) != len(placed):
        raise BenchError(f"reference: {len(node_edges)} node edges for {len(placed)} placed inside the run")
    late = node_edges - placed
    if not np.all((late > -0.2e-9) & (late < 0.5e-9)) or np.ptp(late) > 5e-12:
        raise BenchError(f"reference: node edges {', '.join(f'{x * 1e12:.1f}' for x in late)} ps from their "
                         "placed times")
    return REF_BUFFER + float(np.mean(late)), float(node_edges[0])


def varactor_deck(folder, vdd, lib, band, vctrl):
    """Small-signal load of the oscillator on vctrl at the lock voltage (tank at rest)."""
    body = ["* oscillator at its operating point, vctrl driven by an AC source",
            *lib.bias({"ib_vco", "tref"}),
            "xcoil 0 p n coil", lib.place("xvco", "vco", vss="0", ib="ib_vco"),
            f"vcontrol vctrl 0 dc {vctrl:.5f} ac 1"]
    body += driven(band_bits(band) | {"pd": 0, "en": 1}, vdd)
    body += [".control", "set num_threads=1", "ac lin 1 1meg 1meg",
             "let load = abs(imag(i(vcontrol)))/(2*pi*1e6)", "echo varactor_load = $&load", ".endc"]
    return write_deck(folder, "varactor_load", "oscillator load on vctrl", body)


def filter_deck(folder, text, vctrl):
    """The filter's elements from its own subcircuit, each node driven in turn with the others held, for the
    capacitance on each node and the two resistors at this corner."""
    ports, elements = parts.filter_elements(text)
    ground = ports[0]
    nodes = sorted({node for _, pair, _ in elements for node in pair if node != ground})
    rename = {ground: "0"} | {node: f"n_{node}" for node in nodes}
    body = ["* the filter's elements, nodes renamed"]
    for line, pair, _ in elements:
        words = line.split()
        head = [words[0] + "_f"]
        rest = words[1:]
        positional = [w for w in rest if "=" not in w]
        # every node of the element (the kit devices' third terminal too) takes its renamed net
        count = len(positional) - 1 if words[0].lower().startswith("x") else 2
        renamed = [rename.get(word, word) for word in rest[:count]]
        body.append(" ".join(head + renamed + rest[count:]))
    body += [f"v_{node} n_{node} 0 dc {vctrl:.5f} ac 0" for node in nodes]
    control = [".control", "set num_threads=1"]
    for node in nodes:
        control += [*(f"alter v_{other} ac = {1 if other == node else 0}" for other in nodes),
                    "ac lin 1 1k 1k",
                    f"let c_{node} = -imag(i(v_{node}))/(2*pi*1e3)", f"echo cap_{node} = $&c_{node}",
                    f"let g_{node} = -real(i(v_{node}))", f"echo conductance_{node} = $&g_{node}"]
    body += control + [".endc"]
    return write_deck(folder, "filter_values", "loop filter at this corner", body), nodes


def filter_values(runs, vctrl):
    path, nodes = filter_deck(runs.folder, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), vctrl)
    text = runs.run("loads", path)
    names = [f"cap_{n}" for n in nodes] + [f"conductance_{n}" for n in nodes]
    found = values(text, names)
    expected = {"zero", "vcp", "vctrl"}
    if set(nodes) != expected:
        raise BenchError(f"filter nodes {nodes}, expected {sorted(expected)}")
    return {"c1": found["cap_zero"], "c2": found["cap_vcp"], "c3": found["cap_vctrl"],
            "r1": 1 / found["conductance_zero"], "r3": 1 / found["conductance_vctrl"]}


def pump_deck(folder, vdd, lib, icode, vctrl):
    """Pump currents into vctrl held at the lock voltage: UP alone, DN alone, and neither (the bleed)."""
    body = ["* pump with its output held", *lib.bias({"ib_cp"}),
            lib.place("xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"),
            f"vhold vcp 0 {vctrl:.5f}",
            "vup up_src 0 0", "vdn dn_src 0 0",
            "xupa up_src 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1", "xupb upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_1",
            "xdna dn_src 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1", "xdnb dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1"]
    body += driven(pump_bits(icode) | {"pd": 0, "pump_en": 1, "force": 0, "force_low": 0, "force_high": 0}, vdd)
    body += [".control", "set num_threads=1",
             "op", "let none = i(vhold)", "echo out_none = $&none",
             f"alter vup dc = {vdd}", "op", "let upward = i(vhold)", "echo out_up = $&upward",
             "alter vup dc = 0", f"alter vdn dc = {vdd}", "op", "let downward = i(vhold)",
             "echo out_dn = $&downward", ".endc"]
    return write_deck(folder, "pump_currents", "pump currents at the lock voltage", body)


def pump_currents(runs, vdd, lib, icode, vctrl):
    text = runs.run("loads", pump_deck(runs.folder, vdd, lib, icode, vctrl))
    found = values(text, ("out_none", "out_up", "out_dn"))
    # ngspice gives the current through the holding source from its + node, so the pump's current into vcp
    i_up = found["out_up"] - found["out_none"]
    i_dn = found["out_none"] - found["out_dn"]
    bleed = -found["out_none"]
    if not (i_up > 0 and i_dn > 0 and bleed > 0):
        raise BenchError(f"pump currents of the wrong sign: up {i_up:.4g}, dn {i_dn:.4g}, bleed {bleed:.4g} A")
    return {"i_up": i_up, "i_dn": i_dn, "i_bleed": bleed}


# About the bleed's 1.2 ns lag, where the loop sits. At slow a 0.6 ns lag, under the PFD's 0.7 ns reset
# pulse, put 25% more charge a nanosecond into the filter than the widths about the lag
TRANSFER_WIDTHS = (0.8e-9, 1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9)
TRANSFER_START = 20e-9                # first reference edge; the first period warms the pump and is not fitted


def transfer_deck(folder, vdd, lib, icode, vctrl):
    """PFD and pump with the output held at the lock voltage and fb lagging the reference by a set width each
    period, both through kit inverters as in the loop."""
    widths = (TRANSFER_WIDTHS[0], *TRANSFER_WIDTHS)
    ref = TRANSFER_START + np.arange(len(widths)) / F_REF
    fb = ref + np.array(widths)
    body = ["* detector and pump, output held", *lib.bias({"ib_cp"}),
            lib.place("xpfd", "pfd", vss="0", en="pump_en"),
            "cw_up up 0 5f", "cw_dn dn 0 5f", "cw_upb upb 0 5f", "cw_dnb dnb 0 5f",
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            lib.place("xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"),
            f"vhold vcp 0 {vctrl:.5f}"]
    body += driven(pump_bits(icode) | {"pd": 0, "force": 0, "force_low": 0, "force_high": 0, "pump_en": 1}, vdd)
    body += reference_source(vdd, ref)
    body += reference_source(vdd, fb, name="fb")
    stop = ref[-1] + 0.9 / F_REF
    body += transient(stop, 20e-12, "v(ref) v(fb) i(vhold)", "transfer.txt", ".option method=trap")
    return write_deck(folder, "pump_transfer", "pump transfer at the lock voltage", body)


def pump_transfer(runs, vdd, lib, icode, vctrl):
    """Charge that the pump puts into the filter in a reference period against the time fb lags the
    reference: Q = I_eff·w + Q_0, fitted over the set widths. I_eff is the pump's gain as the loop sees it
    (switching included) and -Q_0 / I_eff the lag that balances it, the lock's own lag."""
    runs.run("loads", transfer_deck(runs.folder, vdd, lib, icode, vctrl))
    wave = measure.read_wave(runs.folder / "transfer.txt", ("time", "v(ref)", "v(fb)", "i(vhold)"))
    return transfer_fit(wave, vdd)


def transfer_fit(wave, vdd):
    half, arm = measure.EDGE_LEVEL * vdd, measure.ARM_LEVEL * vdd
    time = wave["time"]
    ref = measure.rising_edges(time, wave["v(ref)"], half, arm)
    fb = measure.rising_edges(time, wave["v(fb)"], half, arm)
    if len(ref) != len(TRANSFER_WIDTHS) + 1 or len(fb) != len(ref):
        raise BenchError(f"pump transfer: {len(ref)} reference and {len(fb)} fb edges, "
                         f"expected {len(TRANSFER_WIDTHS) + 1} of each")
    width = (fb - ref)[1:]
    bounds = ref - 0.3 / F_REF
    bounds = np.append(bounds, ref[-1] + 0.7 / F_REF)
    charge = np.array([measure.time_mean(time, wave["i(vhold)"], start, end) * (end - start)
                       for start, end in zip(bounds[1:-1], bounds[2:])])
    slope, offset = np.polyfit(width, charge, 1)
    residual = charge - (slope * width + offset)
    if not slope > 0 or np.max(np.abs(residual)) > 0.02 * slope * np.ptp(width):
        raise BenchError(f"pump transfer is not a straight line of positive slope: {slope:.4g} A, "
                         f"residuals up to {np.max(np.abs(residual)):.3g} C")
    return {"i_eff": float(slope), "charge_offset": float(offset), "lag": float(-offset / slope)}


# ---------------------------------------------------------------- settling run (behavioural oscillator and dividers)

def settle_deck(folder, vdd, lib, corner_name, fitted, timing, icode, filter_start, lag, phase_step):
    fnom = N_TARGET * F_REF
    first = first_reference(timing["fb_first"], lag - phase_step)
    edges = reference_edges(first, int((SETTLE_STOP - first) * F_REF) + 1)
    body = ["* transistor bias, detector, pump and filter, with the wire loads of pll_core",
            *lib.bias({"ib_cp"}),
            lib.place("xpfd", "pfd", vss="0", en="pump_en"),
            "cw_up up 0 5f", "cw_dn dn 0 5f", "cw_upb upb 0 5f", "cw_dnb dnb 0 5f",
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            lib.place("xcp", "cp", vss="0", out="vcp", en="pump_en", ib="ib_cp"),
            lib.place("xlpf", "lpf", vss="0"), "cw_vctrl vctrl 0 20f",
            "* varactor load of the oscillator on vctrl",
            f"cvaractor vctrl 0 {fitted['varactor_load']:.4e}",
            "* behavioural oscillator and dividers, fitted at this corner",
            f"xvco vdd 0 vctrl p0 p1 p2 s0 s1 fb vco_div_behav f0={fitted['f0']:.6e} "
            f"kvco={fitted['k1']:.6e} kcurv={fitted['k2']:.6e} vmid={fitted['centre']:.5f} fnom={fnom:.6e} "
            f"tfirst={timing['fb_first']:.6e} tlat={timing['latency']:.6e} tbuf={timing['fb_buffer']:.6e}",
            "cw_fb fb 0 10f",
            f".ic v(vcp)={filter_start:.5f} v(xlpf.zero)={filter_start:.5f} v(vctrl)={filter_start:.5f}"]
    body += driven(pump_bits(icode) | {"pd": 0, "force": 0, "force_low": 0, "force_high": 0}, vdd)
    body += pump_enable_lines(vdd, edges[0] - ENABLE_LEAD)
    body += modulator(folder, corner_name, timing["modulator_delay"], buffered=False)
    body += reset_lines(vdd) + reference_source(vdd, edges)
    body += transient(SETTLE_STOP, SETTLE_MAX_STEP, "v(ref) v(fb) v(vctrl) v(vcp) v(xlpf.zero) i(vdd)",
                      "settle_wave.txt", ".option method=trap klu")
    return write_deck(folder, "settle", "settling run, behavioural oscillator and dividers", body,
                      extra=(BEHAVIOURAL,))


SETTLE_COLUMNS = measure.WAVE_COLUMNS + ("v(vcp)", "v(xlpf.zero)")


def settle(runs, vdd, lib, corner_name, fitted, timing, icode, lag, phase_step):
    folder = runs.folder / "settle"
    folder.mkdir(exist_ok=True)
    start = fitted["vctrl_lock"] + VCTRL_OFFSET
    runs.run("settle", settle_deck(folder, vdd, lib, corner_name, fitted, timing, icode, start, lag, phase_step))
    wave = measure.read_wave(folder / "settle_wave.txt", SETTLE_COLUMNS)
    log = measure.read_log(folder / cosim.LOG_NAME)
    result = measure.measure(wave, log, N_INT, FRAC, F_REF, vdd)
    measure.plot(result, runs.folder / "lock_transient.png")
    return result, wave


def model_loop(fitted, timing, loop_filter, currents):
    """The phase-domain model's loop with every parameter this run measured: the fitted oscillator, the
    filter's elements and the varactor load, the pump's currents and the PFD's reset delay."""
    from model.network import Filter

    centre, k1, k2 = fitted["centre"], fitted["k1"], fitted["k2"]

    def tuning(vctrl):
        offset = np.asarray(vctrl, float) - centre
        return fitted["f0"] + k1 * offset + k2 * offset**2

    network = Filter(loop_filter["c1"], loop_filter["r1"], loop_filter["c2"], loop_filter["r3"],
                     loop_filter["c3"], c_var=fitted["varactor_load"])
    # the pump's gain and the lag that balances it as the transfer run measured them, switching included:
    # the model's bleed is set so that its own charge per period, I·(w + t_r) − I_dn·t_r − I_bleed·T, is
    # that run's straight line
    i_up, i_dn, reset = currents["i_eff"], currents["i_dn"], timing["reset_delay"]
    i_bleed = (i_up * reset - i_dn * reset - currents["charge_offset"]) * F_REF
    return {"loop_filter": network, "tuning": tuning, "i_cp": i_up, "vctrl_lock": fitted["vctrl_lock"],
            "vctrl_offset": VCTRL_OFFSET, "f_ref": F_REF, "reset_delay": reset, "i_dn": i_dn, "i_bleed": i_bleed}


def start_phase(loop, periods):
    """The settling run's phase step for which the model's trend over the judged window is zero, found by
    interpolating between the two steps of PHASE_STEPS and held inside PHASE_STEP_RANGE."""
    from model.phasestep import phase_step_response

    def trend(step):
        error = np.asarray(phase_step_response(phase_step=step, periods=periods, **loop).error)[-measure.WINDOW:]
        return float(np.mean(error[-measure.TREND_PERIODS:]) - np.mean(error[:measure.TREND_PERIODS]))

    (first, second), (early, late) = PHASE_STEPS, (trend(step) for step in PHASE_STEPS)
    if early == late:
        raise BenchError(f"the model's trend does not move with the start's phase step ({early * 1e12:.2f} ps)")
    step = first + (second - first) * early / (early - late)
    return float(np.clip(step, *PHASE_STEP_RANGE))


def model_response(result, wave, vdd, loop):
    """The model's corrected error for the settling run's start, with the modulator's pattern as the run
    logged it. Both start at the run's first fb edge, whose period is the modulator's reset modulus; the
    model's error from the next edge on lines up with the run's corrected error."""
    from model.phasestep import lock_lag, phase_step_response

    half, arm = measure.EDGE_LEVEL * vdd, measure.ARM_LEVEL * vdd
    ref = measure.rising_edges(wave["time"], wave["v(ref)"], half, arm)
    fb = measure.rising_edges(wave["time"], wave["v(fb)"], half, arm)
    ref_index, fb_index = measure.pair_edges(ref, fb)
    first_raw = fb[fb_index[0]] - ref[ref_index[0]]

    lag = lock_lag(F_REF, loop["reset_delay"], loop["i_cp"], loop["i_dn"], loop["i_bleed"])
    periods = len(result.error) + 1
    counts = [RESET_MODULUS, *(int(n) for n in result.lengths)]
    counts += [counts[-1]] * (periods + 2 - len(counts))
    response = phase_step_response(phase_step=lag - first_raw, periods=periods, counts=counts, **loop)
    return response.error[1:]


def final_state(wave, result, vdd):
    """Filter node voltages at the reference's last falling edge of the settling run, and the lock's lag
    (the mean PFD offset over the judged window)."""
    ref = measure.rising_edges(wave["time"], wave["v(ref)"], measure.EDGE_LEVEL * vdd, measure.ARM_LEVEL * vdd)
    at = ref[-1] - ENABLE_LEAD
    state = {name: float(np.interp(at, wave["time"], wave[column]))
             for name, column in (("zero", "v(xlpf.zero)"), ("vcp", "v(vcp)"), ("vctrl", "v(vctrl)"))}
    return state, result.figures["pfd_offset_ps"] * 1e-12


def swing(wave, result):
    """Lowest and highest vctrl of the settling run from its first corrected edge."""
    inside = wave["time"] >= result.edge_time[0]
    return float(wave["v(vctrl)"][inside].min()), float(wave["v(vctrl)"][inside].max())


# ---------------------------------------------------------------- ten cycles on transistors

def core_lines(lib, band, icode, vdd, extra=None):
    body = ["* analog core",
            lib.place("xcore", "pll_core", vss="0"),
            "cload fabric_clk 0 200f", "cw_fb fb 0 5f",
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            "xcnt cntclk 0 0 vdd vdd cnt_bar sky130_fd_sc_hd__inv_1",
            "xwd wdclk 0 0 vdd vdd wd_bar sky130_fd_sc_hd__inv_1"]
    named = core_inputs(band, icode, PRESET_COUNT) | (extra or {})
    return body + driven(named, vdd)


def counted_edges(fb_first, lag, count, catch, steps=()):
    """The reference's node edges for a transistor divider: the edge whose catch releases the dividers (the
    divider run's, moved to the middle of its sampling window), then the edges that the PFD compares, placed
    so that the first fb edge (the divider run's, the same catch and count) lags the first of them by `lag`.
    The PFD and pump are enabled between the two, so the catch edge itself is never compared; the gap between
    them differs from a period by under a few ns."""
    counted = reference_edges(fb_first - lag, count, steps)
    if not catch + 0.6 / F_REF < counted[0] < catch + 1.5 / F_REF:
        raise BenchError(f"the first compared reference edge at {counted[0] * 1e9:.3f} ns is not about a period "
                         f"after the catch at {catch * 1e9:.3f} ns")
    return np.concatenate(([catch], counted))


def short_deck(folder, vdd, lib, corner_name, chosen, timing, state, lag, vctrl_shift=0.0, stop=None, name="short"):
    edges = counted_edges(timing["fb_first"], lag, SHORT_CYCLES + 3, timing["catch"], SHORT_STEPS)
    stop = stop or timing["fb_first"] + (SHORT_CYCLES + 0.3) / F_REF
    body = core_lines(lib, chosen["band"], chosen["icode"], vdd)
    body += [f".ic v(xcore.xlpf.zero)={state['zero']:.5f} v(vcp)={state['vcp']:.5f} "
             f"v(vctrl)={state['vctrl'] + vctrl_shift:.5f} v(xcore.p)={TANK_START[0]} v(xcore.n)={TANK_START[1]}"]
    body += pump_enable_lines(vdd, edges[1] - ENABLE_LEAD)
    body += modulator(folder, corner_name, timing["modulator_delay"]) + reset_lines(vdd)
    body += reference_source(vdd, edges, delay=timing["ref_delay"])
    saved = "v(ref) v(fb) i(vdd) " + " ".join(shortrun.FILTER_COLUMNS + TANK_COLUMNS)
    body += transient(stop, MAX_STEP, saved, f"{name}_wave.txt", CORE_METHOD)
    return write_deck(folder, name, "ten reference cycles on transistors", body), edges, stop


# The tank starts from rest, and the varactors' mean charge moves as its swing grows: with vctrl held only by
# C3 and R3, vctrl rose 12 mV at tt and 17 mV at fast in the first 2.5 ns, and decayed through R3 over the whole
# run. A first run of the same deck over the tank's start measures that step, and the ten cycles start that much
# lower.
START_RUN = 4e-9
START_WINDOW = (2.5e-9, 4e-9)


def start_step(runs, folder, vdd, lib, corner_name, chosen, timing, state, lag):
    path, _, _ = short_deck(folder, vdd, lib, corner_name, chosen, timing, state, lag, stop=START_RUN,
                            name="start")
    runs.run("short", path)
    wave = measure.read_wave(folder / "start_wave.txt", ("time", "v(vctrl)"))
    return measure.time_mean(wave["time"], wave["v(vctrl)"], *START_WINDOW) - state["vctrl"]


def short(runs, vdd, lib, corner_name, chosen, timing, state, lag, capacitance, currents):
    folder = runs.folder / "short"
    folder.mkdir(exist_ok=True)
    step = start_step(runs, folder, vdd, lib, corner_name, chosen, timing, state, lag)
    path, edges, stop = short_deck(folder, vdd, lib, corner_name, chosen, timing, state, lag, vctrl_shift=-step)
    runs.run("short", path)
    wave = measure.read_wave(folder / "short_wave.txt", shortrun.SHORT_COLUMNS + ("v(ref)",))
    log = measure.read_log(folder / cosim.LOG_NAME)
    figures = shortrun.judge(wave, log, N_INT, RESET_MODULUS, F_REF, vdd, capacitance, currents["i_up"],
                             currents["i_bleed"], SHORT_STEPS, lag, state["vctrl"], N_TARGET, READ_DELAY, CORRECTION_SHARE,
                             uncompared=1)
    return figures | {"start_step_mv": step * 1e3}, stop


# ---------------------------------------------------------------- whole transistor loop

def whole(runs, vdd, lib, corner_name, chosen, fitted, timing, stop, lag, phase_step):
    edges = counted_edges(timing["fb_first"], lag - phase_step, int((stop - timing["fb_first"]) * F_REF) + 2,
                          timing["catch"])
    start = fitted["vctrl_lock"] + VCTRL_OFFSET
    body = core_lines(lib, chosen["band"], chosen["icode"], vdd)
    body += [f".ic v(vctrl)={start:.5f} v(vcp)={start:.5f} v(xcore.xlpf.zero)={start:.5f} "
             f"v(xcore.p)={TANK_START[0]} v(xcore.n)={TANK_START[1]}"]
    body += pump_enable_lines(vdd, edges[1] - ENABLE_LEAD)
    body += modulator(runs.folder, corner_name, timing["modulator_delay"]) + reset_lines(vdd)
    body += reference_source(vdd, edges, delay=timing["ref_delay"])
    body += transient(stop, MAX_STEP, "v(ref) v(fb) v(vctrl) i(vdd)", "whole_wave.txt", CORE_METHOD)
    path = write_deck(runs.folder, "whole", "closed loop, every block as transistors", body)
    started = time.time()
    runs.run("whole", path)
    wave = measure.read_wave(runs.folder / "whole_wave.txt")
    log = measure.read_log(runs.folder / cosim.LOG_NAME)
    result = measure.measure(wave, log, N_INT, FRAC, F_REF, vdd)
    measure.plot(result, runs.folder / "lock_transient.png")
    return result.figures, time.time() - started


def first_reference(fb_first, fb_lag):
    """First reference edge that puts fb fb_lag behind it, kept after the release."""
    edge = fb_first - fb_lag
    while edge < RELEASE + 2e-9:
        edge += 1 / F_REF
    return edge


# ---------------------------------------------------------------- judgement

@dataclass
class Evidence:
    """What `locked` is decided on, from the three runs."""

    settle_locked: int
    swing: tuple
    fit_span: tuple
    periods: int
    count_errors: int
    corrections_right: int
    vctrl_gap: float
    lag_gap: float
    failed: list = field(default_factory=list)


def locked(evidence: Evidence) -> int:
    """1 when every condition of the split run holds; the names of those that fail go into evidence.failed."""
    conditions = {
        "settling run locked": evidence.settle_locked == 1,
        "settling run inside the fitted span": (evidence.fit_span[0] <= evidence.swing[0]
                                                and evidence.swing[1] <= evidence.fit_span[1]),
        "ten periods counted": evidence.periods >= SHORT_CYCLES,
        "every period counted right": evidence.count_errors == 0,
        "each step's correction cancels it": evidence.corrections_right == 1,
        "short run starts at the settled vctrl": abs(evidence.vctrl_gap) <= START_VCTRL_GAP,
        "short run starts at the settled lag": abs(evidence.lag_gap) <= START_LAG_GAP,
    }
    evidence.failed = [name for name, held in conditions.items() if not held]
    return int(not evidence.failed)


def report(run, figures, prefix=""):
    """Print a run's figures as name = value; names starting with _ are records, not figures."""
    print(f"# run: {run}")
    for name, value in figures.items():
        if not name.startswith("_"):
            print(f"{prefix}{name} = {value:.6g}")


SETTLE_RUN = "settle (behavioural oscillator and dividers; transistor bias, PFD, pump and filter)"
SHORT_RUN = ("short (every analog block as transistors, ten reference cycles from the settled state, "
             "reference steps of +100 ps and -200 ps)")


def main():
    runs = Runs(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    mode = os.environ.get("ECHLO_LOOP_MODE", "split")
    if mode not in ("split", "whole", "fit", "settle", "timing"):
        raise BenchError(f"unknown loop mode {mode}")
    lib = library()

    # band, pump code and fits at this corner
    corner = setup(runs, vdd, lib)
    target = N_TARGET * F_REF
    chosen = choose(runs, vdd, lib, corner["force_levels"])
    fitted = fit(runs, vdd, lib, chosen, target)
    timing = corner | divider(runs, vdd, lib, chosen["band"], chosen["icode"], fitted["vctrl_lock"])
    fitted["varactor_load"] = values(runs.run("loads", varactor_deck(runs.folder, vdd, lib, chosen["band"],
                                                                     fitted["vctrl_lock"])),
                                     ("varactor_load",))["varactor_load"]
    loop_filter = filter_values(runs, fitted["vctrl_lock"])
    currents = pump_currents(runs, vdd, lib, chosen["icode"], fitted["vctrl_lock"])
    currents |= pump_transfer(runs, vdd, lib, chosen["icode"], fitted["vctrl_lock"])
    report("fit (transistor oscillator, bias, divider, pump and filter at this corner)", {
        "fit_band": chosen["band"], "fit_icode": chosen["icode"], "fit_vmid_v": corner["vmid"],
        "fit_force_low_v": corner["force_levels"][0], "fit_force_high_v": corner["force_levels"][2],
        "fit_vctrl_lock_v": fitted["vctrl_lock"], "fit_kvco_mhz_v": fitted["kvco"] / 1e6,
        "fit_f0_ghz": fitted["f0"] / 1e9, "fit_k1_mhz_v": fitted["k1"] / 1e6, "fit_k2_mhz_v2": fitted["k2"] / 1e6,
        "fit_centre_v": fitted["centre"],
        "fit_span_low_v": fitted["span"][0], "fit_span_high_v": fitted["span"][1],
        "fit_fb_first_ns": timing["fb_first"] * 1e9, "fit_latency_ns": timing["latency"] * 1e9,
        "fit_catch_shift_ps": timing["catch_shift"] * 1e12, "fit_catch_margin_ps": timing["catch_margin"] * 1e12,
        "fit_ref_delay_ps": timing["ref_delay"] * 1e12,
        "fit_fb_buffer_ps": timing["fb_buffer"] * 1e12, "fit_modulator_delay_ps": timing["modulator_delay"] * 1e12,
        "fit_reset_delay_ps": timing["reset_delay"] * 1e12,
        "fit_varactor_pf": fitted["varactor_load"] * 1e12, "fit_i_up_ua": currents["i_up"] * 1e6,
        "fit_i_dn_ua": currents["i_dn"] * 1e6, "fit_i_bleed_ua": currents["i_bleed"] * 1e6,
        "fit_i_eff_ua": currents["i_eff"] * 1e6, "fit_lag_ps": currents["lag"] * 1e12,
        "fit_c1_pf": loop_filter["c1"] * 1e12, "fit_c2_pf": loop_filter["c2"] * 1e12,
        "fit_c3_pf": loop_filter["c3"] * 1e12, "fit_r1_kohm": loop_filter["r1"] / 1e3,
        "fit_r3_kohm": loop_filter["r3"] / 1e3})
    if mode == "fit":
        report("cpu", {f"cpu_{stage}_s": cpu for stage, cpu in runs.cpu.items()})
        for name, cpu in runs.each:
            print(f"# cpu of {name}: {cpu:.1f} s")
        return

    if mode in ("timing", "whole"):
        default = "0.06" if mode == "timing" else "3.5"
        stop = float(os.environ.get("ECHLO_WHOLE_US", default)) * 1e-6
        loop = model_loop(fitted, timing, loop_filter, currents)
        phase_step = start_phase(loop, int((stop - timing["fb_first"]) * F_REF))
        figures, wall = whole(runs, vdd, lib, corner_name, chosen, fitted, timing, stop, currents["lag"], phase_step)
        cpu = runs.cpu["whole"]
        if mode == "timing":
            report(f"timing (whole transistor loop for {stop * 1e6:g} us, not judged)",
                   {"whole_cpu_s_per_us": cpu / (stop * 1e6), "whole_cpu_s": cpu})
        else:
            report("whole (every analog block as transistors, modulator in d_cosim)",
                   figures | {"cpu_s_per_us": cpu / (stop * 1e6), "wall_s": wall})
        return

    loop = model_loop(fitted, timing, loop_filter, currents)
    phase_step = start_phase(loop, int((SETTLE_STOP - timing["fb_first"]) * F_REF))
    print(f"settle_phase_step_ps = {phase_step * 1e12:.6g}")
    result, wave = settle(runs, vdd, lib, corner_name, fitted, timing, chosen["icode"], currents["lag"], phase_step)
    settle_swing = swing(wave, result)
    report(SETTLE_RUN, result.figures | {"swing_low_v": settle_swing[0], "swing_high_v": settle_swing[1],
                                         "cpu_s": runs.cpu["settle"]}, "settle_")
    predicted = model_response(result, wave, vdd, loop)
    step_error = agreement.step_error_pct(result.error, predicted)
    agreement.record(result.edge_time, result.error, predicted, runs.folder / "step_response.txt",
                     runs.folder / "step_response.png")
    print("# run: model (the phase-domain model with this run's measured parameters, against the settling run)")
    print(f"step_error_pct = {step_error:.6g}")
    if mode == "settle":
        return

    state, lag = final_state(wave, result, vdd)
    capacitance = {name: loop_filter[key] for name, key in (("zero", "c1"), ("vcp", "c2"), ("vctrl", "c3"))}
    capacitance["vctrl"] += fitted["varactor_load"]
    short_figures, short_stop = short(runs, vdd, lib, corner_name, chosen, timing, state, lag, capacitance,
                                      currents)
    report(SHORT_RUN, short_figures | {"cpu_s": runs.cpu["short"]}, "short_")

    evidence = Evidence(settle_locked=result.figures["locked"], swing=settle_swing, fit_span=fitted["span"],
                        periods=short_figures["periods"], count_errors=short_figures["count_errors"],
                        corrections_right=short_figures["corrections_right"],
                        vctrl_gap=short_figures["_vctrl_gap"], lag_gap=short_figures["_lag_gap"])
    decision = locked(evidence)
    report("cpu", {f"cpu_{stage}_s": cpu for stage, cpu in runs.cpu.items()})
    for name in evidence.failed:
        print(f"# not met: {name}")
    print(f"locked = {decision}")
    print(f"power_mw = {short_figures['power_mw']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, parts.NetlistError, OSError, ValueError, KeyError) as exc:
        print(f"loop bench: {exc}", file=sys.stderr)
        sys.exit(1)
