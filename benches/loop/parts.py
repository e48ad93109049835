#!/usr/bin/env python3
"""Netlist helpers for the loop bench: block instances by port name, and the filter's own elements."""
from __future__ import annotations

import importlib.util
import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    """A subcircuit that is missing or cannot be read."""


def load_script(name, path):
    """A bench's script imported as module `name` (several benches have a run.py or a measure.py)."""
    if name in sys.modules:
        return sys.modules[name]
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


def joined_lines(text):
    """SPICE lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(text, cell):
    """(ports, body lines) of `.subckt cell` in a netlist's text."""
    lines = joined_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise NetlistError(f"subcircuit {cell} has no .ends")
    raise NetlistError(f"no subcircuit {cell}")


class Library:
    """Every subcircuit the bench can place: the cells signoff gives and the levels above them."""

    def __init__(self, *paths):
        self.text = "\n".join(Path(path).read_text(errors="replace") for path in paths)

    def ports(self, cell):
        return subcircuit(self.text, cell)[0]

    def place(self, instance, cell, **nets):
        """An instance line whose nets follow the ports by name; a port not named keeps its own name."""
        ports = self.ports(cell)
        unknown = set(nets) - set(ports)
        if unknown:
            raise NetlistError(f"{cell} has no port {', '.join(sorted(unknown))}")
        return f"{instance} {' '.join(nets.get(port, port) for port in ports)} {cell}"

    def bias(self, used, instance="xbias", **nets):
        """The bias block with every output it feeds here named in `used`; the others are sunk to ground,
        as a block's diode would take them, so no current output floats."""
        ports = self.ports("bias")
        outputs = [port for port in ports if port.startswith("ib_") or port == "tref"]
        missing = set(used) - set(outputs)
        if missing:
            raise NetlistError(f"bias has no output {', '.join(sorted(missing))}")
        lines = [self.place(instance, "bias", vss="0", **nets)]
        lines += [f"vsink_{port} {nets.get(port, port)} 0 0" for port in outputs if port not in used]
        return lines


CAPACITOR = re.compile(r"cap_", re.I)
RESISTOR = re.compile(r"res_", re.I)


def filter_elements(text, cell="lpf"):
    """The filter's capacitors and resistors as (line, nodes, kind), from its own subcircuit.

    Kit devices are `x` lines whose model names a cap_ or res_ device; plain `c` and `r` lines are the
    wire loads. The ground port (the first, vss) stays named vss."""
    ports, body = subcircuit(text, cell)
    elements = []
    for line in body:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c"):
            elements.append((line, words[1:3], "c"))
        elif name.startswith("r"):
            elements.append((line, words[1:3], "r"))
        elif name.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            model = positional[-1]
            if CAPACITOR.search(model):
                elements.append((line, positional[:2], "c"))
            elif RESISTOR.search(model):
                elements.append((line, positional[:2], "r"))
            else:
                raise NetlistError(f"filter element of unknown kind: {line}")
        else:
            raise NetlistError(f"filter line of unknown kind: {line}")
    if not elements:
        raise NetlistError(f"{cell} holds no elements")
    return ports, elements
