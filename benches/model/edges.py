"""Timing noise of the blocks' edges: each switching node held at its crossing, its noise over its slope.

A block under test is flattened into its devices, so that every node can be saved in the transient and held by
a source in the noise deck. An edge is traced back from the block's output through the node that switched last
before it at each stage. At each node's crossing every switching node of the block is held at its transient
value; the short-circuit noise current into the node's hold, over the node's capacitance and slope, gives the
crossing's shift: Δt = Q/(C·s), with Q gathered over the time the node takes from its rail to the crossing.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)
FUNCTIONS = {"floor": math.floor, "ceil": math.ceil, "sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
GROUND = {"0", "gnd"}
SEPARATOR = "__"


class EdgeError(ValueError):
    """A netlist that can't be flattened, or an edge that can't be traced or measured."""


def number(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.strip())
    if not found:
        raise EdgeError(f"not a number: {text}")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def evaluate(text, scope):
    """A parameter value: a braced expression in the scope's parameters, or a number."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        try:
            return float(eval(text[1:-1], {"__builtins__": {}}, {**FUNCTIONS, **scope}))  # noqa: S307
        except Exception as exc:  # a name or syntax the scope can't give
            raise EdgeError(f"can't evaluate {text}: {exc}") from None
    if text.lower() in scope:
        return scope[text.lower()]
    return number(text)


def safe(name):
    return name.lower().replace("#", "h").replace(".", "_")


# ---------------------------------------------------------------- netlists

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped, as word lists."""
    lines = []
    for raw in text.splitlines():
        body = re.split(r"\s[;$]\s|\s[;$]$|;", raw)[0].rstrip()
        if not body.strip() or body.lstrip().startswith("*"):
            continue
        if body.lstrip().startswith("+"):
            if not lines:
                raise EdgeError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += body.lstrip()[1:].split()
        else:
            lines.append(body.split())
    return lines


@dataclass
class Cell:
    ports: list
    defaults: dict
    lines: list


def cells_of(*texts):
    """{name: Cell} of every subcircuit in the texts."""
    found, current = {}, None
    for text in texts:
        for words in logical_lines(text):
            head = words[0].lower()
            if head == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                defaults = dict(w.lower().split("=", 1) for w in words[2:] if "=" in w)
                current = Cell(ports, defaults, [])
                found[words[1].lower()] = current
            elif head == ".ends":
                current = None
            elif current is not None:
                current.lines.append(words)
    return found


@dataclass
class Device:
    name: str
    model: str
    nodes: list

    @property
    def mos(self):
        return "fet" in self.model

    def neighbours(self, net, resistors=False):
        """Nets that drive `net` through this device: a channel's gate and other end, or with resistors=True a
        resistor's other end. A capacitor only couples, and a node coupled through one crosses with its driver,
        so it is no driver."""
        if self.mos:
            drain, gate, source = self.nodes[:3]
            if net == drain:
                return {gate, source}
            if net == source:
                return {gate, drain}
            return set()
        if not resistors or "res" not in self.model:
            return set()
        ends = self.nodes[:2]
        return set(ends) - {net} if net in ends else set()


@dataclass
class Flat:
    lines: list = field(default_factory=list)
    nets: set = field(default_factory=set)
    devices: list = field(default_factory=list)


def flatten(cells, words, prefix="", mapping=None, scope=None, flat=None, depth=0):
    """The devices of one instance line (as words), every node and element named by its path.

    Ports keep the nets they are given; nets inside take the instance path. Returns a Flat."""
    flat = Flat() if flat is None else flat
    mapping, scope = mapping or {}, scope or {}
    if depth > 12:
        raise EdgeError(f"subcircuits nested too deep at {prefix}")

    def net(name):
        name = name.lower()
        if name in GROUND:
            return "0"
        if name in mapping:
            return mapping[name]
        inside = safe(f"{prefix}{SEPARATOR}{name}" if prefix else name)
        flat.nets.add(inside)
        return inside

    head = words[0]
    path = safe(f"{prefix}{SEPARATOR}{head}" if prefix else head)
    kind = head[0].lower()
    if kind == "x":
        params = [w for w in words[1:] if "=" in w]
        positional = [w for w in words[1:] if "=" not in w]
        cell, nodes = positional[-1].lower(), [net(n) for n in positional[:-1]]
        values = {k.lower(): evaluate(v, scope) for k, v in (p.split("=", 1) for p in params)}
        if cell in cells:
            inner = cells[cell]
            if len(nodes) != len(inner.ports):
                raise EdgeError(f"{head}: {len(nodes)} nodes for {cell}'s {len(inner.ports)} ports")
            child = {}
            for key, value in inner.defaults.items():
                child[key] = evaluate(value, child)
            child.update(values)
            for line in inner.lines:
                flatten(cells, line, path, dict(zip(inner.ports, nodes)), child, flat, depth + 1)
            return flat
        text = " ".join(f"{k}={v:.10g}" for k, v in values.items())
        flat.lines.append(f"x{path} {' '.join(nodes)} {cell} {text}".rstrip())
        flat.devices.append(Device(path, cell, nodes))
        return flat
    if kind in "cr" and len(words) >= 4:
        nodes = [net(n) for n in words[1:3]]
        value = evaluate(words[3], scope)
        flat.lines.append(f"{kind}{path} {' '.join(nodes)} {value:.10g}")
        flat.devices.append(Device(path, "capacitor" if kind == "c" else "resistor", nodes))
        return flat
    raise EdgeError(f"element of unknown kind inside a block: {' '.join(words)}")


def without_drivers(flat, net, under):
    """The flat circuit less the devices under instance path `under` whose channel or ends touch `net`, so that a
    bench source can drive the net in their place."""
    dropped = {d.name for d in flat.devices if d.name.startswith(under) and net in d.nodes[:3]}
    if not dropped:
        raise EdgeError(f"nothing under {under} drives {net}")
    kept = Flat(nets=set(flat.nets))
    kept.devices = [d for d in flat.devices if d.name not in dropped]
    kept.lines = [line for line in flat.lines if line.split()[0][1:] not in dropped]
    return kept


# ---------------------------------------------------------------- waveforms

def crossings(time, wave, level, rising=None):
    """Times where the wave crosses `level` (both ways, or rising or falling only), interpolated."""
    above = wave >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if rising is not None:
        change = change[above[change + 1] == rising]
    t0, t1, v0, v1 = time[change], time[change + 1], wave[change], wave[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


@dataclass
class Crossing:
    net: str
    time: float
    slope: float          # V/s, signed
    window: float         # s from the rail to the crossing at the crossing's slope
    partner: str | None = None
    partner_slope: float = 0.0


def crossing_at(time, wave, net, level, near, rising):
    """The node's crossing in the given direction nearest `near`, with its slope and window."""
    found = crossings(time, wave, level, rising)
    if not found.size:
        raise EdgeError(f"{net} never crosses {level:.3f} V")
    at = float(found[np.argmin(np.abs(found - near))])
    slope = float(np.interp(at, time[1:], np.diff(wave) / np.diff(time)))
    window = abs(level - (wave.min() if rising else wave.max())) / max(abs(slope), 1e-3)
    return Crossing(net, at, slope, window)


class Waves:
    """The transient's node voltages: {net: array} on one time axis, and each switching net's mid level."""

    def __init__(self, time, waves, vdd, start, swing=0.1):
        self.time = np.asarray(time, float)
        keep = self.time >= start
        self.time = self.time[keep]
        self.waves = {net: np.asarray(w, float)[keep] for net, w in waves.items()}
        self.vdd = vdd
        self.switching = {net for net, w in self.waves.items() if w.max() - w.min() > swing * vdd}

    def swing(self, net):
        return float(self.waves[net].max() - self.waves[net].min())

    def level(self, net):
        wave = self.waves[net]
        return 0.5 * (wave.max() + wave.min())

    def last_before(self, net, limit, lookback):
        """(time, rising) of the net's last crossing in (limit - lookback, limit], or None."""
        wave = self.waves[net]
        found = crossings(self.time, wave, self.level(net))
        found = found[(found > limit - lookback) & (found <= limit)]
        if not found.size:
            return None
        at = float(found[-1])
        return at, bool(np.interp(at, self.time[1:], np.diff(wave)) > 0)

    def values(self, at, nets):
        return {net: float(np.interp(at, self.time, self.waves[net])) for net in nets}


def pairs(devices, supplies):
    """{net: complement} of differential pairs: two transistors whose drains are the two nets and whose sources
    share a node that is not a supply."""
    by_source = {}
    for device in devices:
        if device.mos and device.nodes[2] not in supplies and device.nodes[0] != device.nodes[2]:
            by_source.setdefault(device.nodes[2], set()).add(device.nodes[0])
    found = {}
    for drains in by_source.values():
        if len(drains) == 2:
            first, second = sorted(drains)
            found.setdefault(first, second)
            found.setdefault(second, first)
    return found


def trace(devices, waves, output, rising, near, stops, supplies=("vdd", "0"), lookback=0.6e-9, lead=3e-12):
    """Crossings from `output` back through the node that switched last before each, up to a net in `stops`
    (the block's driven inputs, left out). Transistors are followed first, and a resistor only from a node that
    no transistor drives (a gate fed through a coupling network). A differential pair's two drains are one
    crossing."""
    touching = {}
    for device in devices:
        for node in device.nodes:
            touching.setdefault(node, []).append(device)
    complements = pairs(devices, set(supplies))

    def drivers(node, resistors):
        return set().union(*(d.neighbours(node, resistors) for d in touching.get(node, []))) & waves.switching

    gates = {device.nodes[1] for device in devices if device.mos}

    def viable(node):
        """A stop, or a node that something switching drives (not a gate fed only through a capacitor)."""
        return node in stops or bool(drivers(node, True))

    def choose(nets, limit):
        """The driver of `nets` that crossed last before `limit`: (net, time, rising), or None."""
        best = None
        for resistors in (False, True):
            for candidate in set().union(*(drivers(n, resistors) for n in nets)) - seen:
                found = waves.last_before(candidate, limit + lead, lookback) if viable(candidate) else None
                if found and (best is None or found[0] > best[1]):
                    best = (candidate, found[0], found[1])
            if best is not None:
                return best
        return None

    path, seen = [], set()
    net, direction, limit = output, rising, near
    while True:
        point = crossing_at(waves.time, waves.waves[net], net, waves.level(net), limit, direction)
        seen.add(net)
        nets = {net}
        other = complements.get(net)
        if other in waves.switching and other not in seen:
            partner = crossing_at(waves.time, waves.waves[other], other, waves.level(other), point.time,
                                  not direction)
            point.partner, point.partner_slope = other, partner.slope
            seen.add(other)
            nets.add(other)
        path.append(point)
        best = choose(nets, point.time)
        # A node that drives no gate (inside a stack, or a pair's common source) times nothing by itself:
        # the trace passes through it to what drives it.
        while best is not None and best[0] not in stops and best[0] not in gates:
            seen.add(best[0])
            best = choose({best[0]}, best[1])
        if best is None or best[0] in stops:
            return path
        net, limit, direction = best
        if len(path) > 40:
            raise EdgeError(f"edge from {output} traced past 40 nodes")


# ---------------------------------------------------------------- noise of one held node

def hold_lines(nets):
    """A source holding each net; its value is set in the run."""
    return [f"vhold_{k} {net} 0 dc 0" for k, net in enumerate(nets)]


def sense_lines(index, held, point):
    """Current sense of one path node, or of a pair's difference, into node sense_<index>."""
    k = held.index(point.net)
    if point.partner is None:
        return [f"hsense_{index} sense_{index} 0 vhold_{k} 1"]
    j = held.index(point.partner)
    return [f"hsense_{index} sense_{index} 0 poly(2) vhold_{k} vhold_{j} 0 1 -1"]


def control_lines(index, held, values, point, sweep, name):
    """Set every hold to the crossing's values, read the node's capacitance (AC) and noise (A/sqrt(Hz))."""
    low, high, count = sweep
    lines = [f"alter vhold_{k} dc={values[net]:.6f}" for k, net in enumerate(held)]
    k = held.index(point.net)
    sources = [k] + ([held.index(point.partner)] if point.partner else [])
    for source in sources:
        lines += [f"alter vhold_{source} acmag=1", "ac lin 1 1g 1g",
                  f"let cap = abs(imag(i(vhold_{source})))/(2*pi*1e9)", f"let cond = abs(real(i(vhold_{source})))",
                  f"echo edge_cap {index} {source} $&cap $&cond", "destroy all", f"alter vhold_{source} acmag=0"]
    lines += [f"noise v(sense_{index}) vhold_{k} dec {count} {low:.4e} {high:.4e}", "setplot noise1",
              f"wrdata {name}_{index}.txt onoise_spectrum", "destroy all"]
    return lines


def node_psd(f, current, node, point, rate, grid, white_above=1e8):
    """One path node's share of the edge's timing PSD (s²/Hz) on `grid`, from its hold's noise current (A/sqrt(Hz)
    at f) and node = [(C, G)] of the node (and of the partner for a pair) from the hold's admittance.

    Charge gathered before the crossing leaks away through the node's own conductance, so the window over which
    it counts is cut to the node's time constant C/G: a diode-connected node follows its current and its slope
    alone would overstate it."""
    from model.noise import edge_timing_psd

    f, density = np.asarray(f, float), np.asarray(current, float) ** 2
    high = f >= white_above
    if not high.any() or f[0] > grid[0] * (1 + 1e-9):
        raise EdgeError("edge noise needs points from the grid's start to above 100 MHz")
    if len(node) != (2 if point.partner else 1) or any(c <= 0 or g < 0 for c, g in node):
        raise EdgeError(f"{point.net}: node admittance {node}")
    white = float(np.median(density[high]))
    slow = np.maximum(density - white, 0.0)
    slow = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(slow, 1e-300))))
    charge_rate = node[0][0] * abs(point.slope)
    if point.partner is not None:
        charge_rate += node[1][0] * abs(point.partner_slope)
    tau = np.mean([c / g if g > 0 else np.inf for c, g in node])
    window, slow_window = point.window, point.window
    if np.isfinite(tau):
        window = tau / 2 * -np.expm1(-2 * point.window / tau)
        slow_window = tau * -np.expm1(-point.window / tau)
    return (edge_timing_psd(grid, white, 0 * grid, window, charge_rate, rate)
            + edge_timing_psd(grid, 0.0, slow, slow_window, charge_rate, rate))
