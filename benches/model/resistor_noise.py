"""Kit resistors' thermal noise for ngspice noise decks: noise_deck(deck, netlist, folder) -> (deck text, resistors).

The body of the kit's sky130_fd_pr__res_xhigh_po is a voltage-dependent resistor, which ngspice turns into a
behavioural source with no noise, so only its two heads are heard in `.noise`. Beside every such instance the
noise deck gets a plain resistor on a node of its own, whose voltage drives a noiseless VCCS across the kit
resistor. Its value is set in the run, from a replica of the instance held at the same terminal voltages, so the
added current is 4kT·R_body/R² at the deck's corner, temperature and operating point, and the instance as a
whole gives 4kT/R. Nothing is connected to the circuit's nodes but the VCCS output and the inputs of
controlled sources, so the operating point and every transfer are unchanged.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

# The silent part of each kit resistor, as the pair of its internal nodes around it; None where ngspice already
# gives the whole instance its thermal noise (high_po is built of plain resistors with a model).
SILENT = {
    "sky130_fd_pr__res_xhigh_po": ("t1", "t2"),
    "sky130_fd_pr__res_high_po": None,
}
KIT_RESISTOR = re.compile(r"^sky130_fd_pr__res_\w+$", re.I)

# the VCCS's gain; the plain resistor then carries R_body / (G·R)², tens to hundreds of ohms
TRANSCONDUCTANCE = 1e-3
# the replica's extra drop, in the direction of the instance's own, so its current is never zero
OFFSET = 0.005

MARK = "kit_resistor"
NOTE = ("* kit resistors' thermal noise: every xhigh_po body is given 4kT/R by benches/model/resistor_noise.py "
        "(noise deck only)")


class ResistorNoiseError(ValueError):
    """A kit resistor that can't be given its noise, a deck it can't be added to, or a measurement that failed."""


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    nodes: tuple
    params: str
    cell: str | None

    def lines(self):
        """The replica and the noise source placed beside the instance."""
        r0, r1, sub = self.nodes
        name = self.name
        toward = f"((v({r0}) >= v({r1})) ? {OFFSET} : {-OFFSET})"
        return [f"* {name}: replica at its terminal voltages, and its body's thermal noise",
                f"bkra_{name} kra_{name} 0 v = v({r0}) + {toward}",
                f"bkrb_{name} krb_{name} 0 v = v({r1}) - {toward}",
                f"ekrs_{name} krs_{name} 0 {sub} 0 1",
                f"vkr_{name} kra_{name} krc_{name} 0",
                f"xkr_{name} krc_{name} krb_{name} krs_{name} {self.model} {self.params}".rstrip(),
                f"rkn_{name} kn_{name} 0 1k",
                f"gkn_{name} {r0} {r1} kn_{name} 0 {TRANSCONDUCTANCE:g}"]


@dataclass(frozen=True)
class Placed:
    """A resistor at its place in the flattened circuit: path is the chain of instances above it."""
    path: str
    resistor: Resistor

    @property
    def label(self):
        return f"{self.path}.{self.resistor.name}" if self.path else self.resistor.name

    def element(self, letter, name):
        return f"{letter}.{self.path}.{name}" if self.path else name

    def node(self, name):
        return f"{self.path}.{name}" if self.path else name


# ---------------------------------------------------------------- netlist text

def _logical(text):
    """(first raw line index, last raw line index, words) of each SPICE line, continuations joined, comments
    dropped."""
    raw = text.splitlines()
    found = []
    for index, line in enumerate(raw):
        body = line.split(";")[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not found:
                raise ResistorNoiseError(f"continuation with nothing before it: {line.strip()}")
            first, _, words = found[-1]
            found[-1] = (first, index, words + body[1:].split())
        else:
            found.append((index, index, body.split()))
    return raw, found


def _instance(words):
    """(cell, nodes, params) of an x line."""
    params = [word for word in words[1:] if "=" in word]
    positional = [word for word in words[1:] if "=" not in word]
    if not positional:
        raise ResistorNoiseError(f"instance without a cell: {' '.join(words)}")
    return positional[-1], positional[:-1], params


def _resistor(words, cell):
    model, nodes, params = _instance(words)
    if not KIT_RESISTOR.match(model):
        return None
    if model.lower() not in SILENT:
        raise ResistorNoiseError(f"kit resistor {model} ({words[0]}) has no noise rule here")
    if len(nodes) != 3:
        raise ResistorNoiseError(f"kit resistor with {len(nodes)} nodes: {' '.join(words)}")
    return Resistor(words[0].lower(), model.lower(), tuple(nodes), " ".join(params), cell)


def instrument(text):
    """The netlist with a noise source beside every silent kit resistor; returns (text, resistors)."""
    raw, lines = _logical(text)
    after = {}
    resistors = []
    cell = None
    for first, last, words in lines:
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None:
                raise ResistorNoiseError(f"subcircuit {words[1]} inside {cell}")
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif head.startswith("x"):
            found = _resistor(words, cell)
            if found is not None and SILENT[found.model] is not None:
                resistors.append(found)
                after[last] = found.lines()
    if cell is not None:
        raise ResistorNoiseError(f"subcircuit {cell} has no .ends")
    out = []
    for index, line in enumerate(raw):
        out.append(line)
        out.extend(after.get(index, []))
    return "\n".join(out) + "\n", resistors


def _cells(text):
    """{cell: body words} of every subcircuit in the text, and the words outside any subcircuit."""
    _, lines = _logical(text)
    cells, top, cell = {}, [], None
    for _, _, words in lines:
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower()
            cells[cell] = []
        elif head == ".ends":
            cell = None
        elif cell is None:
            top.append(words)
        else:
            cells[cell].append(words)
    return cells, top


def placed(deck, *libraries):
    """Every silent kit resistor of the deck's circuit with its instance path, from the deck's own lines and
    the subcircuits that the deck and the libraries define."""
    cells = {}
    for text in libraries:
        cells.update(_cells(text)[0])
    own, top = _cells(deck)
    cells.update(own)
    found = []

    def walk(lines, cell, path, depth):
        if depth > 20:
            raise ResistorNoiseError(f"subcircuits nested too deep at {path}")
        for words in lines:
            if not words[0].lower().startswith("x") or words[0].startswith("."):
                continue
            resistor = _resistor(words, cell)
            if resistor is not None:
                if SILENT[resistor.model] is not None:
                    found.append(Placed(path, resistor))
                continue
            child, _, _ = _instance(words)
            if child.lower() in cells:
                inner = f"{path}.{words[0].lower()}" if path else words[0].lower()
                walk(cells[child.lower()], child.lower(), inner, depth + 1)

    top = [words for words in top if not words[0].startswith(".")]
    walk(top, None, "", 0)
    return found


# ---------------------------------------------------------------- control lines

def measure_lines(resistors):
    """ngspice commands that read each resistor's replica at the operating point and set its noise source.
    Each prints 'kit_resistor <path> <R> <R_body>'."""
    lines = ["op"]
    for index, item in enumerate(resistors):
        replica = item.node(f"xkr_{item.resistor.name}")
        current = f"i({item.element('v', f'vkr_{item.resistor.name}')})"
        total, body, value = f"kr_total_{index}", f"kr_body_{index}", f"kr_noise_{index}"
        lines += [f"let {total} = (v({item.node(f'krc_{item.resistor.name}')}) - "
                  f"v({item.node(f'krb_{item.resistor.name}')})) / {current}",
                  f"let {body} = (v({replica}.t1) - v({replica}.t2)) / {current}",
                  f"let {value} = {body} / ({TRANSCONDUCTANCE:g} * {total})^2",
                  f"alter @{item.element('r', f'rkn_{item.resistor.name}')}[resistance] = {value}",
                  f"echo {MARK} {item.label} $&{total} $&{body}"]
    return lines


def _include_of(deck, netlist):
    pattern = re.compile(rf"(?im)^\.include\s+[\"']?{re.escape(str(netlist))}[\"']?\s*$")
    found = list(pattern.finditer(deck))
    if len(found) != 1:
        raise ResistorNoiseError(f"the deck includes {netlist} {len(found)} times, not once")
    return found[0]


def noise_deck(deck, netlist, folder, name="noise_netlist.spice", each=True):
    """The deck with every silent kit resistor given its thermal noise.

    The netlist that the deck includes is copied to folder/name with the noise sources beside its kit
    resistors, and the include points at the copy; kit resistors among the deck's own lines get theirs too.
    The resistors are measured before every noise analysis (each=True), or once before the first.
    Returns (text, placed resistors)."""
    named, netlist = str(netlist), Path(netlist)
    if not netlist.is_file():
        raise ResistorNoiseError(f"missing netlist {netlist}")
    library = netlist.read_text(errors="replace")
    copied, _ = instrument(library)
    target = Path(folder) / name
    target.write_text(f"* {netlist.name} with noise sources beside its kit resistors "
                      f"(generated by benches/model/resistor_noise.py)\n" + copied)

    head, control_start, tail = _split_control(deck)
    head, _ = instrument(head)
    include = _include_of(head, named)
    head = head[:include.start()] + f".include {target.resolve()}" + head[include.end():]
    title, rest = head.split("\n", 1)
    head = f"{title}\n{NOTE}\n{rest}"

    found = placed(deck, library)
    if not found:
        raise ResistorNoiseError("no silent kit resistor in the deck's circuit")
    measure = measure_lines(found)
    control, noises, done = [], 0, False
    for line in tail.splitlines():
        if re.match(r"^\s*noise\b", line, re.I):
            noises += 1
            if each or not done:
                control += measure
                done = True
        control.append(line)
    if not noises:
        raise ResistorNoiseError("the deck runs no noise analysis")
    return head + control_start + "\n".join(control) + "\n", found


def _split_control(deck):
    found = re.search(r"(?im)^\.control\s*$\n?", deck)
    if not found:
        raise ResistorNoiseError("the deck has no .control section")
    return deck[:found.start()], found.group(0), deck[found.end():]


# ---------------------------------------------------------------- reading the run

NGSPICE_NOTE = re.compile(r"(?:Note|Warning): [^\n]*\n"
                  r"|Error: [^\n]* out of range for \w+\n {4}in line [^\n]*\n\n?")


def rejoined(text):
    """ngspice's output without its notes, warnings and range messages, which its error stream writes as whole
    lines into the same log at any point of a half-written output line ('kit_resisto' + notes + 'r x 1.99E+06
    ...'). A range message ('Error: -2931.95 out of range for cosh' and its 'in line' line) comes from a
    behavioural source of the kit's varactor during an operating point's iterations, which ngspice then
    finishes by gmin stepping; a run that fails still fails on its exit code and its missing output."""
    return NGSPICE_NOTE.sub("", text)


def measured(output, resistors, runs=1):
    """{label: (R, R_body)} from a run's output, every resistor measured `runs` times (the last kept)."""
    values, counts = {}, {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != MARK:
            continue
        if len(words) != 4:
            raise ResistorNoiseError(f"garbled line: {line.strip()}")
        try:
            total, body = float(words[2]), float(words[3])
        except ValueError:
            raise ResistorNoiseError(f"garbled line: {line.strip()}") from None
        if not (math.isfinite(total) and math.isfinite(body) and 0 < body < total):
            raise ResistorNoiseError(f"kit resistor {words[1]} read R = {total}, body {body}")
        values[words[1]] = (total, body)
        counts[words[1]] = counts.get(words[1], 0) + 1
    wanted = {item.label for item in resistors}
    missing = wanted - set(values)
    if missing:
        raise ResistorNoiseError(f"{len(missing)} kit resistors not measured, e.g. {sorted(missing)[0]}")
    unknown = set(values) - wanted
    if unknown:
        raise ResistorNoiseError(f"measured resistors not in the deck: {sorted(unknown)[0]}")
    short = [label for label, count in counts.items() if count != runs]
    if short:
        raise ResistorNoiseError(f"{short[0]} measured {counts[short[0]]} times, not {runs}")
    return values
