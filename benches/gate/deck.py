#!/usr/bin/env python3
"""Deck helpers of the gate and relock benches: kit cells, driven inputs, ngspice runs with their CPU time."""
from __future__ import annotations

import importlib.util
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def _shared(name, relative):
    """Another bench's script under a name of its own (the loop has a measure.py too)."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, ROOT / relative)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


_parts = _shared("loop_parts", "benches/loop/parts.py")
_runner = _shared("ngspice_run", "benches/ngspice_run.py")
Library, NetlistError = _parts.Library, _parts.NetlistError

TOP = [ROOT / "analog" / "top" / name for name in ("prescaler.sp", "divider.sp", "pll_core.sp")]


class BenchError(RuntimeError):
    """A simulation or measurement that could not run."""


def library():
    """Every block the bench can place: signoff's cells and the levels above them."""
    return Library(os.environ["SIGNOFF_NETLIST"], *TOP)


def place(lib, instance, cell, nets, own):
    """An instance whose ports are all accounted for: each is named in `nets` or is one of the bench's own
    nets in `own`, so a port that a block gains is never left floating under its own name."""
    loose = [port for port in lib.ports(cell) if port not in nets and port not in own]
    if loose:
        raise NetlistError(f"{cell} port {', '.join(loose)} is not driven or loaded by the bench")
    return lib.place(instance, cell, **nets)


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def driven(named, vdd, cell="sky130_fd_sc_hd__inv_1"):
    """Static inputs from sources through kit inverters (a low source sets a bit)."""
    lines = ["vtie0 tie0 0 0", f"vtie1 tie1 0 {vdd}"]
    lines += [f"xtie_{name} tie{1 - value} 0 0 vdd vdd {name} {cell}" for name, value in named.items()]
    return lines


def stepped(name, vdd, changes, start, cell="sky130_fd_sc_hd__inv_4", edge=50e-12):
    """A logic input from a PWL source through a kit inverter: `changes` are (time at the source, level)."""
    level = start
    points = [(0.0, 1 - start)]
    for when, new in changes:
        if new == level:
            continue
        points += [(when, 1 - level), (when + edge, 1 - new)]
        level = new
    pwl = " ".join(f"{t:.6e} {v * vdd:.3f}" for t, v in points)
    return [f"v{name}_src {name}_src 0 pwl({pwl})", f"x{name}_drv {name}_src 0 0 vdd vdd {name} {cell}"]


def kit_cells(folder, body, netlist):
    try:
        return _runner.kit_cells(folder, body, Path(netlist).read_text())
    except _runner.KitCellError as error:
        raise BenchError(str(error)) from None


def write_deck(folder, name, title, body, tops=True):
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = kit_cells(folder, body, netlist)
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", f".include {cells}",
            *(f".include {path}" for path in (TOP if tops else ())), "vdd vdd 0 {vdd}", *body, ".end", ""]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(text))
    return path


def ngspice(path):
    """Run a deck through the project's runner; return its output and the CPU seconds of the ngspice process."""
    try:
        return _runner.run_deck(path)
    except _runner.NgspiceError as error:
        raise BenchError(str(error)) from None
