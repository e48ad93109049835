#!/usr/bin/env python3
"""Closed-loop bench: fit the oscillator and divider at this corner, then run and judge the loop.

The whole transistor loop takes hours a corner (doc/runtime.md), so the bench runs the specification's split
run: a settling run with the behavioural oscillator and dividers fitted at this corner, and ten reference
cycles on transistors alone, started in lock. ECHLO_LOOP_MODE chooses another run: whole (the whole
transistor loop for ECHLO_WHOLE_US, default 3.5), timing (the same for ECHLO_WHOLE_US, default 0.06, only
timed), fit or settle (stop after the fits or after the settling run).
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import cosim  # noqa: E402
import measure  # noqa: E402
import shortrun  # noqa: E402

# frequency plan
F_REF = 100e6
N_INT = 26
FRAC_CODE = 367002                   # 0.35 × 2^20
FRAC = FRAC_CODE / 2**20
N_TARGET = N_INT + FRAC
RESET_MODULUS = 26                   # the modulator's reset code, P = 7 and S = 2

# presets at start
BAND = 12                            # centres 2.635 GHz at vctrl 0.85 V at tt (doc/tables/vco_tuning_tt.csv)
PRESET_COUNT = 6                     # first count after release, in mux cycles
LOOP_GAIN = 133e-6 * 75e6            # I_cp·K_vco of the loop design, A·Hz/V
UNIT_CURRENT = 4e-6                  # pump current a code step, with 20 steps of offset
BLEED_LAG = 0.12 / F_REF             # fb lags ref by the bleed's share of a period in lock

# starting error of the settling and whole runs
VCTRL_OFFSET = 0.030
PHASE_STEP = 1e-9                    # fb starts this much ahead of its locked place

# the short transistor run starts at the lock voltage with fb this much later than the bleed's lag, so the
# pump must put net charge into the filter; 3 ns is about 300 fC a period above the lock's balance
SHORT_OFFSET = 3e-9
SHORT_CYCLES = 10

# timing
RELEASE = 12e-9                      # divider and modulator reset released
FIT_POINTS = (-0.1, 0.0, 0.1)        # about the expected lock voltage
FIT_GUESS = 0.85
TIMING_STOP = 40e-9
TANK_WINDOW = (14e-9, 40)            # start and cycles of the tank's frequency count
MAX_STEP = 7e-12                     # about 50 steps a VCO cycle
SETTLE_STOP = 3e-6
SETTLE_MAX_STEP = 200e-12            # 50 steps a reference cycle; edges set their own steps

TOP = [ROOT / "analog" / "top" / name for name in ("prescaler.sp", "divider.sp", "pll_core.sp")]
BEHAVIOURAL = ROOT / "benches" / "models" / "vco_div_behav.sp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TANK_COLUMNS = ("v(xcore.p)", "v(xcore.n)")


class BenchError(RuntimeError):
    """A simulation or measurement that could not run."""


# ---------------------------------------------------------------- deck parts

def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def driven(named, vdd, cell="sky130_fd_sc_hd__inv_1"):
    """Static inputs from sources through kit inverters (a low source sets a bit)."""
    lines = [f"vtie0 tie0 0 0", f"vtie1 tie1 0 {vdd}"]
    lines += [f"xtie_{name} tie{1 - value} 0 0 vdd vdd {name} {cell}" for name, value in named.items()]
    return lines


def core_inputs(band, icode, pre):
    named = {f"b{k}": v for k, v in enumerate(bits(band, 5))}
    named |= {f"i{k}": v for k, v in enumerate(bits(icode, 5))}
    named |= {f"pre{k}": v for k, v in enumerate(bits(pre, 3))}
    return named | {"pd": 0, "en": 1, "force": 0, "gate_en": 1}


def constant_codes(p_m1=6, s=2):
    """Counter codes held at one modulus, N = 4P - S (26 by default)."""
    return dict(zip(("p0", "p1", "p2"), bits(p_m1, 3))) | dict(zip(("s0", "s1"), bits(s, 2)))


def modulator(folder, corner_name, buffered=True):
    """The co-simulated MASH, clocked by fb, driving the counter codes (through kit inverters)."""
    model, instance = cosim.compile_modulator(folder, FRAC_CODE, n_int=N_INT - 25, dither=1,
                                              corner=corner_name, fb="fb_digital", rst_n="rst_digital")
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


def reset_and_reference(vdd, first_ref=None):
    """Divider and modulator reset, and the 100 MHz reference, from sources through kit inverters."""
    lines = [f"vrst rst_src 0 pwl(0 0 {RELEASE - 0.1e-9:.4e} 0 {RELEASE:.4e} {vdd})",
             "xrsta rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4",
             "xrstb rst_src 0 0 vdd vdd rst_n_bar sky130_fd_sc_hd__inv_1",
             "xrstc rst_n_bar 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1"]
    if first_ref is None:
        return lines + ["vref ref 0 0"]
    # two kit inverters take about 60 ps at tt; the measurement times the ref node itself
    return lines + [
        f"vref ref_src 0 pulse(0 {vdd} {first_ref - 60e-12:.6e} 50p 50p {0.5 / F_REF - 50e-12:.4e} {1 / F_REF:.4e})",
        "xrefa ref_src 0 0 vdd vdd ref_bar sky130_fd_sc_hd__inv_2",
        "xrefb ref_bar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4",
        "cw_ref ref 0 20f"]


def kit_cells(folder, body, netlist):
    """The kit cells that the bench itself places, taken from the kit's library, less those the cells bring."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(body)))
    have = set(re.findall(r"(?im)^\.subckt\s+(sky130_fd_sc_hd__\w+)", Path(netlist).read_text()))
    library = KIT_CELLS.read_text()
    parts = []
    for name in sorted(wanted - have):
        found = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", library)
        if not found:
            raise BenchError(f"kit cell {name} is not in {KIT_CELLS}")
        parts.append(found.group(0))
    path = Path(folder) / "bench_cells.spice"
    path.write_text("* kit cells placed by the bench\n" + "\n\n".join(parts) + "\n")
    return path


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


def transient(stop, max_step, saved, table, method=OSCILLATOR_METHOD):
    return [method, f".save {saved}", ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 2p {stop:.4e} 0 {max_step:.3e}", f"wrdata {table} {saved}", ".endc"]


# ---------------------------------------------------------------- running

ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|.*simulation\(s\) aborted.*|"
                        r"Unable to open.*|.*no such vector.*|.* is not a valid .*", re.M)


def ngspice(path):
    """Run a deck; return its output and the CPU seconds of the ngspice process (user and system), taken from
    the operating system (ngspice's own `rusage` printed nothing in these decks, which run d_cosim)."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problem = ERROR_LINE.search(text)
    if process.returncode != 0 or problem:
        raise BenchError(f"ngspice failed on {path.name}: "
                         f"{problem.group(0).strip() if problem else 'exit ' + str(process.returncode)}")
    return text, usage.ru_utime + usage.ru_stime


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+\d.eE]+)", text, re.M)
        if not match:
            raise BenchError(f"ngspice printed no value for {name}")
        found[name] = float(match.group(1))
    return found


# ---------------------------------------------------------------- oscillator and divider fits

def divider_deck(folder, vdd, vctrl):
    """Transistor oscillator, bias, prescaler and counter with vctrl held and the codes at N = 26."""
    body = ["* oscillator and divider, vctrl held",
            "xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob bias",
            "vib_cp ib_cp 0 0", "vib_ob ib_ob 0 0",
            "xcoil 0 p n coil", "xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib_vco vco",
            "cw_p p 0 10f", "cw_n n 0 10f",
            "xdiv vdd 0 p n d1qp d1qn ph0 fb lorclk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst en "
            "ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 divider",
            "* the output buffer's input on D1 Q, the PFD's clock pin on fb",
            "cw_d1qp d1qp 0 7f", "cw_d1qn d1qn 0 7f", "cw_fb fb 0 15f",
            "xlor lorclk 0 0 vdd vdd lor_bar sky130_fd_sc_hd__inv_1",
            f"vhold vctrl 0 {vctrl:.5f}",
            "* probe of the tank's differential voltage",
            "btank tank 0 v=v(p)-v(n)"]
    body += driven(core_inputs(BAND, 13, PRESET_COUNT) | constant_codes(), vdd)
    body += reset_and_reference(vdd)
    body += [OSCILLATOR_METHOD, ".ic v(p)=1.08 v(n)=0.98",
             f".tran 2p {TIMING_STOP:.4e} 0 {MAX_STEP:.3e}",
             f".meas tran fb_first when v(fb)={vdd / 2:.4f} rise=1",
             f".meas tran fb_second when v(fb)={vdd / 2:.4f} rise=2",
             f".meas tran tank_start when v(tank)=0 rise=1 td={TANK_WINDOW[0]:.4e}",
             f".meas tran tank_end when v(tank)=0 rise={TANK_WINDOW[1] + 1} td={TANK_WINDOW[0]:.4e}"]
    name = f"divider_fit_{vctrl:.3f}".replace(".", "p")
    return write_deck(folder, name, f"oscillator and divider at vctrl {vctrl:.3f}", body)


def varactor_deck(folder, vdd, vctrl):
    """Small-signal load of the oscillator on vctrl at the lock voltage (tank at rest)."""
    body = ["* oscillator at its operating point, vctrl driven by an AC source",
            "xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob bias",
            *(f"vib_{name} ib_{name} 0 0" for name in ("d1", "d2", "c0", "c1", "c2", "c3", "c4", "c5", "cp", "ob")),
            "xcoil 0 p n coil", "xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib_vco vco",
            f"vcontrol vctrl 0 dc {vctrl:.5f} ac 1"]
    body += driven({f"b{k}": v for k, v in enumerate(bits(BAND, 5))} | {"pd": 0, "en": 1}, vdd)
    body += [".control", "ac lin 1 1meg 1meg", "let load = abs(imag(i(vcontrol)))/(2*pi*1e6)",
             "print load", ".endc"]
    return write_deck(folder, "varactor_load", "oscillator load on vctrl", body)


def lock_voltage(points, frequency, target):
    """vctrl where a quadratic through the measured points reaches the target frequency, inside the control
    range and nearest the guess, with the quadratic's coefficients about the guess."""
    points, frequency = np.asarray(points, float), np.asarray(frequency, float)
    if len(points) < 3 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BenchError(f"oscillator fit needs three positive frequencies, got {list(frequency)}")
    coefficients = np.polyfit(points - FIT_GUESS, frequency, 2)
    roots = [r.real + FIT_GUESS for r in np.roots(coefficients - np.array([0, 0, target])) if abs(r.imag) < 1e-12]
    inside = [r for r in roots if 0.3 <= r <= 1.4]
    if not inside:
        raise BenchError(f"band {BAND} does not reach {target / 1e9:.4f} GHz inside the control range "
                         f"(f = {', '.join(f'{f / 1e9:.4f}' for f in frequency)} GHz at {list(points)} V)")
    return min(inside, key=lambda r: abs(r - FIT_GUESS)), coefficients


def fit(folder, vdd):
    """f(vctrl) of the preset band near lock and the first feedback edge after release, from the transistor
    oscillator, bias, prescaler and counter at this corner."""
    points = [round(FIT_GUESS + delta, 4) for delta in FIT_POINTS]
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        texts = [text for text, _ in pool.map(lambda v: ngspice(divider_deck(folder, vdd, v)), points)]
    found = [values(text, ("fb_first", "fb_second", "tank_start", "tank_end")) for text in texts]
    frequency = np.array([TANK_WINDOW[1] / (f["tank_end"] - f["tank_start"]) for f in found])
    vlock, coefficients = lock_voltage(points, frequency, N_TARGET * F_REF)
    curvature, gain, offset = coefficients
    first = np.array([f["fb_first"] for f in found])
    period = np.array([f["fb_second"] - f["fb_first"] for f in found])
    load = values(ngspice(varactor_deck(folder, vdd, vlock))[0], ("load",))["load"]
    return {"vctrl_lock": vlock, "kvco": 2 * curvature * (vlock - FIT_GUESS) + gain,
            "f0": offset, "k1": gain, "k2": curvature, "varactor_load": load,
            "fb_first": float(np.interp(vlock, points, first)), "fb_period": float(np.interp(vlock, points, period)),
            "frequency": frequency, "points": points}


def pump_code(kvco):
    """Pump code that sets I_cp·K_vco to the loop design, from the measured gain."""
    return int(min(31, max(0, round(LOOP_GAIN / kvco / UNIT_CURRENT - 20))))


def first_reference(fb_first, fb_lag):
    """First reference edge that puts fb fb_lag behind it, kept after the release."""
    edge = fb_first - fb_lag
    while edge < RELEASE + 2e-9:
        edge += 1 / F_REF
    return edge


# ---------------------------------------------------------------- settling run (behavioural oscillator and dividers)

def settle(folder, vdd, corner_name, oscillator, divider, icode):
    folder = Path(folder) / "settle"
    folder.mkdir(exist_ok=True)
    start = oscillator["vctrl_lock"] + VCTRL_OFFSET
    fnom = N_TARGET * F_REF
    body = ["* transistor bias, detector, pump and filter",
            "xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob bias",
            *(f"vib_{name} ib_{name} 0 0" for name in ("vco", "d1", "d2", "c0", "c1", "c2", "c3", "c4", "c5", "ob")),
            "xpfd vdd 0 ref fb up dn upb dnb updn pump_en pfd",
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            "xcp vdd 0 up dn upb dnb vcp pump_en i0 i1 i2 i3 i4 force vmid ib_cp cp",
            "xlpf 0 vcp vctrl lpf",
            "* varactor load of the oscillator on vctrl",
            f"cvaractor vctrl 0 {oscillator['varactor_load']:.4e}",
            "* behavioural oscillator and dividers, fitted at this corner",
            f"xvco vdd 0 vctrl p0 p1 p2 s0 s1 fb vco_div_behav f0={oscillator['f0']:.6e} "
            f"kvco={oscillator['k1']:.6e} kcurv={oscillator['k2']:.6e} vmid={FIT_GUESS} fnom={fnom:.6e} "
            f"tfirst={divider['fb_first']:.6e}",
            f".ic v(vcp)={start:.5f} v(xlpf.zero)={start:.5f} v(vctrl)={start:.5f}"]
    body += driven({f"i{k}": v for k, v in enumerate(bits(icode, 5))} | {"pd": 0, "force": 0, "pump_en": 1}, vdd)
    body += modulator(folder, corner_name, buffered=False)
    body += reset_and_reference(vdd, first_reference(divider["fb_first"], BLEED_LAG - PHASE_STEP))
    # chgtol is lowered so that the charge of a few fF on a switching node sets the step at each edge
    body += [".option chgtol=1e-15"]
    body += transient(SETTLE_STOP, SETTLE_MAX_STEP, "v(ref) v(fb) v(vctrl) i(vdd)", "settle_wave.txt",
                      ".option method=trap klu")
    _, cpu = ngspice(write_deck(folder, "settle", "settling run, behavioural oscillator and dividers", body,
                                extra=(BEHAVIOURAL,)))
    wave = measure.read_wave(folder / "settle_wave.txt")
    log = measure.read_log(folder / cosim.LOG_NAME)
    result = measure.measure(wave, log, N_INT, FRAC, F_REF, vdd)
    measure.plot(result, Path(folder).parent / "lock_transient.png")
    return result.figures, cpu


# ---------------------------------------------------------------- ten cycles on transistors

def core_deck(folder, name, title, vdd, corner_name, icode, vctrl_start, first_ref, stop, saved, table):
    body = ["* analog core",
            "xcore vdd 0 ref fb fabric_clk vctrl vcp vmid updn lorclk p0 p1 p2 s0 s1 pre0 pre1 pre2 "
            "b0 b1 b2 b3 b4 i0 i1 i2 i3 i4 pd en pump_en rst force gate_en pll_core",
            "cload fabric_clk 0 200f", "cw_fb fb 0 5f",
            "xupdn updn 0 0 vdd vdd updn_bar sky130_fd_sc_hd__inv_1",
            "xlor lorclk 0 0 vdd vdd lor_bar sky130_fd_sc_hd__inv_1",
            f".ic v(vctrl)={vctrl_start:.5f} v(vcp)={vctrl_start:.5f} v(xcore.xlpf.zero)={vctrl_start:.5f} "
            "v(xcore.p)=1.08 v(xcore.n)=0.98"]
    body += driven(core_inputs(BAND, icode, PRESET_COUNT) | {"pump_en": 1}, vdd)
    body += modulator(folder, corner_name) + reset_and_reference(vdd, first_ref)
    body += transient(stop, MAX_STEP, saved, table)
    return write_deck(folder, name, title, body)


def short(folder, vdd, corner_name, oscillator, divider, icode):
    folder = Path(folder) / "short"
    folder.mkdir(exist_ok=True)
    first_ref = first_reference(divider["fb_first"], BLEED_LAG + SHORT_OFFSET)
    stop = divider["fb_first"] + (SHORT_CYCLES + 0.3) / F_REF
    saved = "v(fb) i(vdd) " + " ".join(shortrun.FILTER_COLUMNS + TANK_COLUMNS)
    path = core_deck(folder, "short", "ten reference cycles on transistors", vdd, corner_name, icode,
                     oscillator["vctrl_lock"], first_ref, stop, saved, "short_wave.txt")
    _, cpu = ngspice(path)
    wave = measure.read_wave(folder / "short_wave.txt", shortrun.SHORT_COLUMNS)
    log = measure.read_log(folder / cosim.LOG_NAME)
    figures = shortrun.judge(wave, log, N_INT, RESET_MODULUS, F_REF, vdd, +1, oscillator["varactor_load"])
    return figures, cpu, stop


# ---------------------------------------------------------------- whole transistor loop

def whole(folder, vdd, corner_name, oscillator, divider, icode, stop):
    first_ref = first_reference(divider["fb_first"], BLEED_LAG - PHASE_STEP)
    path = core_deck(folder, "whole", "closed loop, every block as transistors", vdd, corner_name, icode,
                     oscillator["vctrl_lock"] + VCTRL_OFFSET, first_ref, stop,
                     "v(ref) v(fb) v(vctrl) i(vdd)", "whole_wave.txt")
    started = time.time()
    _, cpu = ngspice(path)
    wave = measure.read_wave(Path(folder) / "whole_wave.txt")
    log = measure.read_log(Path(folder) / cosim.LOG_NAME)
    result = measure.measure(wave, log, N_INT, FRAC, F_REF, vdd)
    measure.plot(result, Path(folder) / "lock_transient.png")
    return result.figures, cpu, time.time() - started


# ---------------------------------------------------------------- main

SETTLE_RUN = "settle (behavioural oscillator and dividers; transistor bias, PFD, pump and filter)"


def report(run, figures, prefix=""):
    """Print a run's figures as name = value; names starting with _ are records, not figures."""
    print(f"# run: {run}")
    for name, value in figures.items():
        if not name.startswith("_"):
            print(f"{prefix}{name} = {value:.6g}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner_name = os.environ.get("SIGNOFF_CORNER", "tt")
    mode = os.environ.get("ECHLO_LOOP_MODE", "split")
    if mode not in ("split", "whole", "fit", "settle", "timing"):
        raise BenchError(f"unknown loop mode {mode}")

    fitted = fit(folder, vdd)
    icode = pump_code(fitted["kvco"])
    report("fit (transistor oscillator, bias and divider, vctrl held, three points)", {
        "fit_vctrl_lock_v": fitted["vctrl_lock"], "fit_kvco_mhz_v": fitted["kvco"] / 1e6,
        "fit_f0_ghz": fitted["f0"] / 1e9, "fit_fb_first_ns": fitted["fb_first"] * 1e9,
        "fit_fb_period_ns": fitted["fb_period"] * 1e9, "fit_varactor_pf": fitted["varactor_load"] * 1e12,
        "preset_icode": icode})
    oscillator = divider = fitted

    if mode == "fit":
        return
    if mode == "settle":
        figures, cpu = settle(folder, vdd, corner_name, oscillator, divider, icode)
        report(SETTLE_RUN, figures | {"cpu_s": cpu}, "settle_")
        return
    if mode == "timing":
        stop = float(os.environ.get("ECHLO_WHOLE_US", "0.06")) * 1e-6
        first_ref = first_reference(divider["fb_first"], BLEED_LAG - PHASE_STEP)
        path = core_deck(folder, "timing", "closed loop, every block as transistors, timed", vdd, corner_name,
                         icode, oscillator["vctrl_lock"] + VCTRL_OFFSET, first_ref, stop,
                         "v(ref) v(fb) v(vctrl) i(vdd)", "timing_wave.txt")
        _, cpu = ngspice(path)
        report(f"timing (whole transistor loop for {stop * 1e6:g} us, not judged)",
               {"whole_cpu_s_per_us": cpu / (stop * 1e6), "whole_cpu_s": cpu})
        return
    if mode == "whole":
        stop = float(os.environ.get("ECHLO_WHOLE_US", "3.5")) * 1e-6
        figures, cpu, wall = whole(folder, vdd, corner_name, oscillator, divider, icode, stop)
        figures |= {"cpu_s_per_us": cpu / (stop * 1e6), "wall_s": wall}
        report("whole (every analog block as transistors, modulator in d_cosim)", figures)
        return

    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settle, folder, vdd, corner_name, oscillator, divider, icode)
        transistors = pool.submit(short, folder, vdd, corner_name, oscillator, divider, icode)
        settle_figures, settle_cpu = settling.result()
        short_figures, short_cpu, short_stop = transistors.result()

    report(SETTLE_RUN, settle_figures | {"cpu_s": settle_cpu}, "settle_")
    report(f"short (every analog block as transistors, ten reference cycles from lock, "
           f"fb {SHORT_OFFSET * 1e9:g} ns later than the bleed's lag)",
           short_figures | {"cpu_s_per_us": short_cpu / (short_stop * 1e6)}, "short_")
    # how far the short run's start lies from the lock that the settling run found
    report("split (settle and short together)",
           {"start_vctrl_gap_mv": (oscillator["vctrl_lock"] - settle_figures["vctrl_v"]) * 1e3,
            "start_lag_gap_ps": (BLEED_LAG + SHORT_OFFSET) * 1e12 - settle_figures["pfd_offset_ps"]})
    locked = int(settle_figures["locked"] == 1 and short_figures["periods"] >= SHORT_CYCLES
                 and short_figures["count_errors"] == 0 and short_figures["correction_right"] == 1)
    print(f"locked = {locked}")
    print(f"power_mw = {short_figures['power_mw']:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError, ValueError, KeyError) as exc:
        print(f"loop bench: {exc}", file=sys.stderr)
        sys.exit(1)
