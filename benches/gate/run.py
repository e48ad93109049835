#!/usr/bin/env python3
"""Gate bench: the gated fabric clock through wake, loss of reference and standby entry, on transistors.

The oscillator, the prescaler and the output buffer run as transistors, with gate_en, en, hold and hold2 from
sources through kit cells. One transient does it all. It stops before the release to time D1 and the drivers
and sets the release as the program counter would, then stops after it to time ph0 and sets every later edge
at a chosen phase of ph0 at the buffer's pins.
"""
from __future__ import annotations

import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def _sibling(name):
    """A script beside this one, under a name of its own (other benches have a measure.py too)."""
    if f"gate_{name}" in sys.modules:
        return sys.modules[f"gate_{name}"]
    spec = importlib.util.spec_from_file_location(f"gate_{name}", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[f"gate_{name}"] = module
    spec.loader.exec_module(module)
    return module


deck = _sibling("deck")
measure = _sibling("measure")
BenchError = deck.BenchError

# oscillator near the top of the range (2.665 GHz), where the fabric period is shortest; the bands were
# read from this bench's own runs (a band moves the oscillator about 18 MHz)
BANDS = {"tt": 8, "ss": 1, "ff": 14}
BAND_STEP = 18e6
VCTRL = 0.85
# near the range's top (this run's 20 ps step reads the oscillator about 0.8% low)
F_LOW, F_HIGH = 2.60e9, 2.75e9

# The run starts at the end of a wake hold: the oscillator on, D2 held and the gate off, as a standby entry
# leaves it (the buffer's gate state is set by .ic, the tank gets a small imbalance to start from). The
# dividers' bias needs about 20 ns to settle after en rises, which the sequencer's 100 ns hold covers, so the
# run takes its operating point with en high rather than simulate the hold. D1 runs through the hold, so the
# buffer sees the fabric clock while the gate is off. The run releases D2 and turns the gate on after lock,
# turns it off and on as a loss of reference and a relock would, enters standby (gate off, then the
# oscillator parked) and wakes again with D2 held.
RELEASE = 3.2e-9                 # earliest release
GATE_ON = 7.2e-9                 # release to the first gate on, after the planning stop
GAP = 5.2e-9                     # least time between enable edges: the gate's delay and two whole pulses
RUNNING_PAIRS = 2                # gate off and on again with the oscillator running
STANDBY_PHASE = 0.08             # standby's gate off just after a ph0 rise: the longest wait to parking
PARK_WAIT = 8                    # fabric periods from gate off to parking, the sequencer's least wait
STANDBY = 2e-9
AFTER_WAKE = 2.5e-9
RESTART_SWING = 0.3              # tank swing, V differential, that counts as started

# release stop: a gate_en pulse while D2 is held times the bench's drivers (the synchroniser cannot see it,
# as ph0 is held low), and D1's edges place the release as the counter's release latch does: hold falls
# just after a d1 edge and hold2, D2's reset, just after the d1b edge that follows
# (doc/failures/gate-release-timing.md)
DRIVER_PULSE = (1e-9, 2e-9)
RELEASE_AT = 2.8e-9
D1_FROM = 1e-9                   # D1's edges used from here, two or more before the stop
HOLD_AFTER_D1 = 60e-12           # the counter's flip-flop and buffers after the d1 edge
HOLD2_AFTER_D1B = 30e-12         # one stage after the d1b edge

# planning stop: two ph0 rises after D2's first cycles give the period and phase
PH0_SETTLE = 2.9e-9              # release to the first ph0 rise used
PLAN_AT = RELEASE + 0.8e-9 + PH0_SETTLE + 3.2e-9   # the latest release, the settling and two ph0 rises
NOMINAL_PH0 = 1.52e-9            # for the run's length only; the edges use the measured period
EDGE = 50e-12                    # source edges

# 20 ps, about 19 steps a VCO cycle: the pulse widths agree with a 7 ps run to within a few tenths of a
# percent (doc/failures/gate-bench-cpu.md); ECHLO_GATE_MAX_STEP sets another step for that comparison
MAX_STEP = float(os.environ.get("ECHLO_GATE_MAX_STEP", "20e-12"))

# enable phases at the pin, in ph0 periods after a ph0 rise: the on edges spread evenly from the
# synchroniser's sampling edge, the off edges evenly from just after it
ON_PHASES = tuple(k / (RUNNING_PAIRS + 1) for k in range(RUNNING_PAIRS + 1))
OFF_PHASES = tuple((STANDBY_PHASE + (k + 1) / (RUNNING_PAIRS + 1)) % 1 for k in range(RUNNING_PAIRS))

SAVED = ("v(out)", "v(gate_en)", "v(en)", "v(hold)", "v(hold2)", "v(ph0)", "v(d1b)", "v(p)", "v(n)")
COLUMNS = ("out", "gate_en", "en", "hold", "hold2", "ph0", "d1b", "p", "n")

# the nets the bench drives or loads under the blocks' own port names
VCO_NETS = {"vdd", "p", "n", "vctrl", "b0", "b1", "b2", "b3", "b4", "en", "tref"}
PRESCALER_NETS = {"vdd", "d1qp", "d1qn", "d1", "d1b", "ph0", "mc", "hold", "hold2", "odd", "en",
                  "ib_d1", "ib_d2", "ib_c0", "ib_c1", "ib_c2", "ib_c3", "ib_c4", "ib_c5"}


def band_for(process):
    return BANDS.get(process, BANDS["tt"])


def chain(lib, band, vdd):
    """Bias, oscillator, prescaler and output buffer into 200 fF, with their next stages as loads."""
    lines = ["* bias, every output it does not feed here sunk",
             "xpd tie1 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1",
             *lib.bias({"ib_vco", "ib_d1", "ib_d2", "ib_c0", "ib_c1", "ib_c2", "ib_c3", "ib_c4", "ib_c5",
                        "ib_ob", "tref"}),
             "* oscillator, vctrl held through the filter's output section",
             f"vcontrol vhold 0 {VCTRL:.3f}",
             "rcontrol vhold vctrl 15k",
             "ccontrol vctrl 0 1.5p",
             deck.place(lib, "xcoil", "coil", {"vss": "0"}, {"p", "n"}),
             deck.place(lib, "xvco", "vco", {"vss": "0", "ib": "ib_vco"}, VCO_NETS),
             "cw_p p 0 10f", "cw_n n 0 10f",
             "* prescaler; hold, hold2, odd and mc stand in for the program counter's outputs and its inputs",
             "* are the loads; the mux starts on ph0 and stays there",
             deck.place(lib, "xpre", "prescaler",
                        {"vss": "0", "inp": "p", "inn": "n", "out": "mux_out"}, PRESCALER_NETS),
             "cw_mux_out mux_out 0 10f", "cload_mux_out mux_out 0 12f",
             "cw_d1 d1 0 10f", "cload_d1 d1 0 3f", "cw_d1b d1b 0 10f", "cload_d1b d1b 0 3f",
             "* output buffer into the fabric",
             deck.place(lib, "xout", "outbuf", {"vss": "0", "inp": "d1qp", "inn": "d1qn", "out": "out",
                                                 "ib": "ib_ob"}, {"vdd", "ph0", "gate_en"}),
             "cfabric out 0 200f",
             "cw_gate_en gate_en 0 10f", "cw_en en 0 20f", "cw_hold hold 0 10f", "cw_hold2 hold2 0 10f"]
    lines += deck.driven({f"b{k}": v for k, v in enumerate(deck.bits(band, 5))} | {"mc": 0, "odd": 0}, vdd)
    lines += ["* end of the wake hold: a tank imbalance to start from, the gate off",
              ".ic v(p)=0.585 v(n)=0.485",
              "* each latch's own loop nodes, since forcing a latch's output alone leaves its loop to the solver",
              f".ic v(xout.s1)=0 v(xout.xsync1.qb)={vdd} v(xout.en_sync)=0 v(xout.xsync2.qb)={vdd}",
              f".ic v(xout.xretime.m)=0 v(xout.xretime.mb)={vdd} v(xout.xgate.m)=0 v(xout.xgate.mb)={vdd}"]
    return lines


def stimulus(vdd, gate):
    """Sources of gate_en, en, hold and hold2 through kit cells, at the end of a hold; only the driver's
    timing pulse on gate_en is set here, the rest at the stops."""
    return [*deck.stepped("gate_en", vdd, gate, 0, cell="sky130_fd_sc_hd__inv_2"),
            *deck.stepped("en", vdd, [], 1, cell="sky130_fd_sc_hd__inv_8"),
            *deck.stepped("hold", vdd, [], 1, cell="sky130_fd_sc_hd__inv_2"),
            *deck.stepped("hold2", vdd, [], 1, cell="sky130_fd_sc_hd__inv_2")]


def read(folder, table):
    wave = measure.read_table(Path(folder) / table, SAVED)
    return {"time": wave["time"], **{name: wave[saved] for name, saved in zip(COLUMNS, SAVED)}}


def terms():
    """Each enable edge as (phase of ph0 at the pin, level, label), in order."""
    found = [(ON_PHASES[0], 1, "wake, gate on after lock (edge 0)")]
    for k in range(1, 2 * RUNNING_PAIRS + 1):
        level = 1 - k % 2
        phase = ON_PHASES[k // 2] if level else OFF_PHASES[k // 2]
        label = "relock, gate on after lock" if level else "loss of reference, gate off"
        found.append((phase, level, f"{label} (edge {k})"))
    k = 2 * RUNNING_PAIRS + 1
    found.append((STANDBY_PHASE, 0, f"standby entry, gate off (edge {k})"))
    return found


def plan(timing):
    """Enable edges as (source time, level, label), en and hold changes, the other events, and the stop.

    timing holds the measured ph0 period, a ph0 rise and the gate_en driver's delay. Each edge comes at the
    pin at its phase of a ph0 period, at the first such time at least GAP after the edge before it (the first
    at least GATE_ON after the release). The park's source edge follows the standby's gate off by PARK_WAIT
    fabric periods at the sources; the en driver is slower than gate_en's, so the wait at the pins is a little
    longer and is printed."""
    tp, first, delay = timing["ph0_period"], timing["ph0_first"], timing["gate_delay"]
    release, release2 = timing["release"], timing["release2"]
    gate, earliest = [], release + delay + GATE_ON
    for phase, level, label in terms():
        pin = first + (-np.floor(-((earliest - first) / tp - phase)) + phase) * tp
        gate.append((pin - delay, level, label))
        earliest = pin + GAP
    park = gate[-1][0] + PARK_WAIT * tp / 2
    wake = park + STANDBY
    enable = [(park, 0), (wake, 1)]
    hold = [(release, 0), (park, 1)]
    hold2 = [(release2, 0), (park, 1)]
    marks = [(release, "wake, dividers released"), (park, "standby entry, oscillator parked"),
             (wake, "wake, oscillator start with the dividers held")]
    return gate, enable, hold, hold2, marks, wake + AFTER_WAKE


def listed(changes, start, vdd):
    """A PWL vector for a source behind a kit inverter: level changes as (time, level) from `start`, each
    EDGE long. A time given as "$&name" is a control vector whose edge's end is "$&nameb"."""
    level, found = start, [("0", (1 - start) * vdd)]
    for when, new in changes:
        if new == level:
            continue
        after = when + "b" if isinstance(when, str) else f"{when + EDGE:.6e}"
        found += [(when if isinstance(when, str) else f"{when:.6e}", (1 - level) * vdd), (after, (1 - new) * vdd)]
        level = new
    return " ".join(f"{t} {v:.3f}" for t, v in found)


def releasing(vdd):
    """Control lines at the release stop: time the drivers and D1, set hold and hold2 to fall after the
    d1 and d1b edges that the counter would use, and resume to the planning stop."""
    half = vdd / 2
    return [f"meas tran gate_at when v(gate_en)={half} rise=1",
            f"meas tran d1b_a when v(d1b)={half} rise=1 td={D1_FROM:.4e}",
            f"meas tran d1b_b when v(d1b)={half} rise=2 td={D1_FROM:.4e}",
            "let tf = d1b_b - d1b_a",
            f"let dg = gate_at - {DRIVER_PULSE[0]:.4e}",
            f"let d1b_k = d1b_a + (-floor(-(({RELEASE:.4e} + tf / 2 - d1b_a) / tf))) * tf",
            f"let rel = d1b_k - tf / 2 + {HOLD_AFTER_D1:.3e} - dg", f"let relb = rel + {EDGE:.3e}",
            f"let rel2 = d1b_k + {HOLD2_AFTER_D1B:.3e} - dg", f"let rel2b = rel2 + {EDGE:.3e}",
            "echo released $&rel $&rel2 $&tf $&dg",
            f"alter @vhold_src[pwl] = [ {listed([('$&rel', 0)], 1, vdd)} ]",
            f"alter @vhold2_src[pwl] = [ {listed([('$&rel2', 0)], 1, vdd)} ]",
            "delete all", f"stop when time > {PLAN_AT:.4e}", "resume"]


def planning(vdd):
    """Control lines at the planning stop: measure ph0, place every later edge, and resume to the end."""
    half = vdd / 2
    lines = [f"let settle = rel + dg + {PH0_SETTLE:.4e}",
             f"meas tran ph0_a when v(ph0)={half} rise=1 td=$&settle",
             f"meas tran ph0_b when v(ph0)={half} rise=2 td=$&settle",
             "let tp = ph0_b - ph0_a",
             "echo planned $&tp $&ph0_a $&dg",
             f"let earliest = rel + dg + {GATE_ON:.4e}"]
    gate = []
    for k, (phase, level, _) in enumerate(terms()):
        lines += [f"let pin = ph0_a + (-floor(-((earliest - ph0_a) / tp - {phase:.6f})) + {phase:.6f}) * tp",
                  f"let e{k} = pin - dg", f"let e{k}b = e{k} + {EDGE:.3e}", f"let earliest = pin + {GAP:.4e}"]
        gate.append((f"$&e{k}", level))
    last = len(gate) - 1
    lines += [f"let pk = e{last} + {PARK_WAIT / 2:.1f} * tp", f"let pkb = pk + {EDGE:.3e}",
              f"let wk = pk + {STANDBY:.4e}", f"let wkb = wk + {EDGE:.3e}", f"let tend = wk + {AFTER_WAKE:.4e}"]
    pulse = [(DRIVER_PULSE[0], 1), (DRIVER_PULSE[1], 0)]
    lines += [f"alter @vgate_en_src[pwl] = [ {listed(pulse + gate, 0, vdd)} ]",
              f"alter @ven_src[pwl] = [ {listed([('$&pk', 0), ('$&wk', 1)], 1, vdd)} ]",
              f"alter @vhold_src[pwl] = [ {listed([('$&rel', 0), ('$&pk', 1)], 1, vdd)} ]",
              f"alter @vhold2_src[pwl] = [ {listed([('$&rel2', 0), ('$&pk', 1)], 1, vdd)} ]",
              "delete all", "stop when time > $&tend", "resume"]
    return lines


def printed(text, key, count):
    """The numbers of the one line 'key n1 n2 ...' that the run echoed."""
    found = [line.split() for line in text.splitlines() if line.startswith(key + " ")]
    if len(found) != 1 or len(found[0]) != count + 1:
        raise BenchError(f"the run printed no '{key}' line of {count} numbers")
    try:
        return [float(word) for word in found[0][1:]]
    except ValueError:
        raise BenchError(f"garbled '{key}' line: {' '.join(found[0])}") from None


def run(folder, lib, band, vdd):
    """The one transient; returns its record, the timing measured at its stops, and the CPU time."""
    body = chain(lib, band, vdd)
    body += stimulus(vdd, [(DRIVER_PULSE[0], 1), (DRIVER_PULSE[1], 0)])
    nominal = plan({"ph0_period": NOMINAL_PH0, "ph0_first": RELEASE + PH0_SETTLE, "gate_delay": 0.0,
                    "release": RELEASE, "release2": RELEASE})
    stop = nominal[-1] + 5 * NOMINAL_PH0    # the run stops itself at its planned end
    saved = " ".join(SAVED)
    body += [".option method=trap sparse", f".save {saved}", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=15", f"stop when time > {RELEASE_AT:.4e}",
             f"tran 2p {stop:.4e} 0 {MAX_STEP:.3e}", *releasing(vdd), *planning(vdd),
             f"wrdata gate.txt {saved}", ".endc"]
    text, cpu = deck.ngspice(deck.write_deck(folder, "gate", "gate bench: wake, loss of reference and standby",
                                             body))
    release, release2, fabric, delay = printed(text, "released", 4)
    tp, first, _ = printed(text, "planned", 3)
    if not (0.3e-9 < tp < 3e-9 and 0 < delay < 1e-9 and abs(2 * fabric - tp) < 0.05 * tp):
        raise BenchError(f"ph0 period {tp:.4g} s, fabric period {fabric:.4g} s or gate_en driver {delay:.4g} s "
                         "out of range")
    frequency = 4 / tp
    if not F_LOW <= frequency <= F_HIGH:
        suggested = band - round((0.5 * (F_LOW + F_HIGH) - frequency) / BAND_STEP)
        raise BenchError(f"band {band} runs at {frequency / 1e9:.4f} GHz at this corner, outside "
                         f"{F_LOW / 1e9:.2f} to {F_HIGH / 1e9:.2f} GHz: set BANDS near {suggested}")
    timing = {"ph0_period": tp, "ph0_first": first, "gate_delay": delay, "vco_hz": frequency,
              "release": release, "release2": release2}
    return read(folder, "gate.txt"), timing, cpu


def events(wave, schedule, timing, vdd):
    """Every enable edge at the buffer's pin with its phase, and the wake, release and park edges at theirs."""
    gate, _, _, _, marks, _ = schedule
    half = vdd / 2
    time = wave["time"]
    # the driver's timing pulse comes before the release
    ups = measure.crossings(time, wave["gate_en"], half)
    downs = measure.crossings(time, wave["gate_en"], half, rising=False)
    ups, downs = ups[ups > RELEASE], downs[downs > RELEASE]
    if len(ups) + len(downs) != len(gate):
        raise BenchError(f"{len(ups) + len(downs)} gate_en edges at the pin after the release, {len(gate)} planned")
    ph0 = measure.crossings(time, wave["ph0"], half)
    edges = []
    for source, level, label in gate:
        found = ups if level else downs
        near = found[np.abs(found - source - timing["gate_delay"]) < 1e-9]
        if len(near) != 1:
            raise BenchError(f"{label}: {len(near)} gate_en edges at the pin near {source * 1e9:.3f} ns")
        edges.append((float(near[0]), level, label, measure.phases(near, ph0)[0]))
    pins_of = {"released": measure.crossings(time, wave["hold"], half, rising=False),
               "parked": measure.crossings(time, wave["en"], half, rising=False),
               "start": measure.crossings(time, wave["en"], half)}
    others = []
    for source, label in marks:
        pins = next(found for word, found in pins_of.items() if word in label)
        near = pins[np.abs(pins - source) < 1e-9]
        if len(near) != 1:
            raise BenchError(f"{label}: {len(near)} edges at the pin near {source * 1e9:.3f} ns")
        others.append((float(near[0]), label))
    return edges, others


def check_gating(found, edges, others, stop):
    """The output runs while the gate is on and is quiet while it is off. Returns each edge's delay (to the
    first pulse after an on edge, to the end of the last after an off edge), the margins from the last
    pulse to each park, and the faults."""
    highs = [pulse for pulse in found if pulse.level == "high"]
    parks = [when for when, label in others if "parked" in label]
    delays, margins, faults = [], [], []
    early = [pulse for pulse in highs if pulse.start < edges[0][0]]
    if early:
        faults.append(f"the output pulsed at {early[0].start * 1e9:.3f} ns, before the first gate on")
    times = [edge[0] for edge in edges] + [stop]
    for (when, level, label, _), following in zip(edges, times[1:]):
        inside = [pulse for pulse in highs if when <= pulse.start < following]
        if level:
            if len(inside) < 2:
                faults.append(f"{label}: {len(inside)} pulses before the next edge")
            delays.append(inside[0].start - when if inside else None)
            continue
        park = next((p for p in parks if when < p < following), None)
        limit = following if park is None else park
        late = [pulse for pulse in inside if pulse.end > limit]
        if late:
            faults.append(f"{label}: the output still pulsed at {late[0].start * 1e9:.3f} ns")
        delays.append(inside[-1].end - when if inside else None)
        if inside and park is not None:
            margins.append(park - inside[-1].end)
    return delays, margins, faults


def restart(wave, others):
    """Time from the run's start to a tank swing of RESTART_SWING, which must come before the release, and
    the swing left in the tank when the wake at the end comes."""
    release = next(when for when, label in others if "released" in label)
    wake = next(when for when, label in others if "oscillator start" in label)
    time, swing = wave["time"], np.abs(wave["p"] - wave["n"])
    after = np.nonzero((time <= release) & (swing >= RESTART_SWING))[0]
    if len(after) == 0:
        raise BenchError(f"the oscillator had not started at the release, {release * 1e9:.2f} ns")
    before = swing[(time > wake - 0.5e-9) & (time <= wake)]
    if len(before) == 0:
        raise BenchError("no record of the tank before the wake")
    return float(time[after[0]]), float(before.max())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    band = band_for(os.environ.get("SIGNOFF_PROCESS", "tt"))
    lib = deck.library()

    wave, timing, cpu = run(folder, lib, band, vdd)
    schedule = plan(timing)
    if wave["time"][-1] < schedule[-1] - 10e-12:
        raise BenchError(f"the run ended at {wave['time'][-1] * 1e9:.3f} ns, before its planned end at "
                         f"{schedule[-1] * 1e9:.3f} ns")
    if schedule[0][0][0] <= PLAN_AT:
        raise BenchError(f"the first enable edge was placed at {schedule[0][0][0] * 1e9:.3f} ns, before the "
                         f"planning stop at {PLAN_AT * 1e9:.3f} ns")
    print(f"band {band} at vctrl {VCTRL} V, oscillator {timing['vco_hz'] / 1e9:.4f} GHz at the planning stop, "
          f"gate_en driver {timing['gate_delay'] * 1e12:.0f} ps")
    edges, others = events(wave, schedule, timing, vdd)
    planned = [phase for phase, _, _ in terms()]
    labelled = [(when, f"{label}, {100 * phase:.0f}% of a ph0 period after its rise (planned {100 * aim:.0f}%)")
                for (when, _, label, phase), aim in zip(edges, planned)] + others
    value, pulse, case, period, count = measure.judge(wave["time"], wave["out"], vdd, labelled, 0.0)
    found = measure.pulses(wave["time"], wave["out"], vdd)
    delays, margins, faults = check_gating(found, edges, others, wave["time"][-1])
    enable = [d for d, edge in zip(delays, edges) if edge[1] and d is not None]
    disable = [d for d, edge in zip(delays, edges) if not edge[1] and d is not None]
    started, resting = restart(wave, others)

    print("events at the blocks' pins (transistors, schematic), each with the gate's delay and the shortest")
    print("pulse that follows it, in % of the fabric period:")
    delay_at = {edge[0]: delay for edge, delay in zip(edges, delays)}
    ordered = sorted(labelled)
    for index, (when, label) in enumerate(ordered):
        until = ordered[index + 1][0] if index + 1 < len(ordered) else wave["time"][-1]
        following = [p for p in found if when <= p.start < until]
        note = ""
        if delay_at.get(when) is not None:
            note += f"; delay {delay_at[when] * 1e9:.3f} ns"
        if following:
            note += f"; shortest {100 * min(p.width for p in following) / period:.1f}%"
        print(f"  {when * 1e9:8.3f} ns  {label}{note}")
    print(f"shortest pulse: {pulse.level}, {value:.2f}% of the fabric period, from {pulse.start * 1e9:.3f} ns; "
          f"case: {case}")
    on_phases = [phase for _, level, _, phase in edges if level]
    off_phases = [phase for _, level, _, phase in edges if not level]
    print(f"min_pulse_pct = {value:.3f}")
    print(f"fabric_ghz = {1e-9 / period:.4f}")
    print(f"pulses = {count}")
    print(f"enable_edges = {len(on_phases)}")
    print(f"disable_edges = {len(off_phases)}")
    print(f"enable_gap_pct = {100 * measure.largest_gap(on_phases):.1f}")
    print(f"disable_gap_pct = {100 * measure.largest_gap(off_phases):.1f}")
    if enable:
        print(f"enable_delay_max_ns = {max(enable) * 1e9:.3f}")
    if disable:
        print(f"disable_delay_max_ns = {max(disable) * 1e9:.3f}")
    if margins:
        print(f"park_margin_ns = {min(margins) * 1e9:.3f}")
    park = next(when for when, label in others if "parked" in label)
    print(f"park_wait_periods = {(park - edges[-1][0]) / period:.2f}")
    print(f"tank_at_wake_v = {resting:.3f}")
    print(f"cpu_s = {cpu:.0f}")
    if faults:
        for fault in faults:
            print(f"gate fault: {fault}")
        raise BenchError(f"{len(faults)} places where the gate did not act")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, deck.NetlistError, KeyError) as error:
        print(f"gate bench failed: {error}")
        sys.exit(1)
