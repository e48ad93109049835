#!/usr/bin/env python3
"""Echlo prescaler layout in gdstk: D1, D2, the six CML-to-CMOS converters and the phase mux.
The devices are read from the blocks' own subcircuits in analog/. Usage: prescaler.py OUT.gds"""

import math
import os
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
LYP = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
GRID = 0.005


def kit_layers():
    """Layer and datatype of each 'name.purpose' from the kit's KLayout layer properties."""
    names = re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", LYP.read_text())
    if not names:
        sys.exit(f"no layers read from {LYP}")
    return {name: (int(layer), int(datatype)) for name, layer, datatype in names}


LAYERS = kit_layers()


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer_number,
                             datatype=datatype))


def label(cell, metal, text, x, y):
    """A port: a pin shape and its text on the metal."""
    layer_number, datatype = LAYERS[f"{metal}.label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))
    box(cell, f"{metal}.pin", x - 0.05, y - 0.05, x + 0.05, y + 0.05)


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin=0.0):
    """As many square cuts as fit in the box, centred."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ox = (x0 + x1 - (nx - 1) * pitch - size) / 2
    oy = (y0 + y1 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, ox + i * pitch, oy + j * pitch, ox + i * pitch + size, oy + j * pitch + size)


def via1(cell, x, y):
    """met1 to met2 at a point: 0.26 um pads, 0.085 um along both."""
    box(cell, "via.drawing", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1.drawing", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    box(cell, "met2.drawing", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via1_track(cell, x, y):
    """met1 track to met2 stub: each pad long along its own wire."""
    box(cell, "via.drawing", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, "met1.drawing", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, "met2.drawing", x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def via2(cell, x, y):
    box(cell, "via2.drawing", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(cell, "met2.drawing", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, "met3.drawing", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# schematic

def expression(text, params):
    text = text.strip()
    if text.startswith("{"):
        return float(eval(text[1:-1], {"floor": math.floor}, dict(params)))
    return float(re.sub(r"u$", "", text))


def subcircuits(*files):
    """Every .subckt of the files: its ports, defaults and body lines."""
    found = {}
    for file in files:
        lines = re.sub(r"\n\+", " ", (ROOT / file).read_text()).splitlines()
        name = None
        for line in lines:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                ports = [w for w in words[2:] if "=" not in w]
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                found[name] = {"ports": ports, "defaults": defaults, "body": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["body"].append(words)
    return found


def flatten(library, name, nets, params, prefix=""):
    """Primitive devices of one subcircuit instance: (name, model, nets, sizes)."""
    block = library[name]
    local = {k: expression(v, params) for k, v in block["defaults"].items()}
    local.update(params)
    mapping = dict(zip(block["ports"], nets))
    devices = []
    for words in block["body"]:
        # The schematic's estimated wire loads (cw_*) are what the drawn wires replace.
        if words[0].lower().startswith("cw_"):
            continue
        if not words[0].lower().startswith("x"):
            sys.exit(f"{name}: no drawing for the element {words[0]}")
        terms = [w for w in words[1:] if "=" not in w]
        values = {k: expression(v, local) for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model, pins = terms[-1], [mapping.get(n, prefix + n) for n in terms[:-1]]
        if model in library:
            devices += flatten(library, model, pins, values, f"{prefix}{words[0]}_")
        else:
            devices.append((prefix + words[0], model, pins, values))
    return devices


# devices: each draws itself from x in its half's own frame, the rail at y = 0 to 2, and returns its
# width, its top and the stubs (net, x, y) that take its terminals to the channel

ROW_BASE = 3.0       # bottom of the diffusion, above the rail
FINGER_SPACE = 0.28  # licon and its two gate spacings between fingers
RAIL = 2.0


def transistor(cell, x, model, nets, sizes, rail):
    """Finger stack: sources on a met1 bar toward the rail, drains on a bar beyond, gates on a poly strip."""
    drain, gate, source, bulk = nets
    pmos = "pfet" in model
    if bulk != ("vdd" if pmos else "vss"):
        sys.exit(f"{model} with its bulk on {bulk}")
    if drain == rail and source != rail:
        drain, source = source, drain
    length, fingers = sizes["l"], int(sizes.get("nf", 1))
    width = snap(sizes["w"] / fingers)
    pitch = length + FINGER_SPACE
    left = x + 0.7
    columns = [left + i * pitch for i in range(fingers + 1)]
    y0, y1 = ROW_BASE, ROW_BASE + width

    box(cell, "diff.drawing", left - 0.145, y0, columns[-1] + 0.145, y1)
    box(cell, "psdm.drawing" if pmos else "nsdm.drawing", left - 0.27, y0 - 0.125, columns[-1] + 0.27, y1 + 0.125)
    if model.endswith("lvt"):
        box(cell, "lvtn.drawing", x - 0.02, y0 - 0.36, columns[-1] + 0.37, y1 + 0.49)  # neighbours' overlap

    # gates and their strip
    for column in columns[:-1]:
        box(cell, "poly.drawing", column + 0.14, y0 - 0.13, column + 0.14 + length, y1 + 0.27)
    box(cell, "poly.drawing", left - 0.635, y1 + 0.1, columns[-2] + 0.14 + length, y1 + 0.27)
    gx, gy = left - 0.47, y1 + 0.185
    box(cell, "poly.drawing", gx - 0.165, gy - 0.165, gx + 0.165, gy + 0.165)
    box(cell, "licon1.drawing", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
    box(cell, "npc.drawing", gx - 0.185, gy - 0.185, gx + 0.185, gy + 0.185)
    box(cell, "li1.drawing", gx - 0.165, gy - 0.165, gx + 0.165, gy + 0.165)
    box(cell, "mcon.drawing", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
    box(cell, "met1.drawing", gx - 0.16, gy - 0.16, gx + 0.16, gy + 0.16)

    # source and drain columns
    n = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    first = y0 + (width - (n - 1) * 0.34 - 0.17) / 2
    last = first + (n - 1) * 0.34 + 0.17
    source_bar, drain_bar = y0 - 0.44, y1 + 0.58
    for i, column in enumerate(columns):
        for k in range(n):
            box(cell, "licon1.drawing", column - 0.085, first + k * 0.34, column + 0.085, first + k * 0.34 + 0.17)
        end = source_bar if i % 2 == 0 else drain_bar
        box(cell, "li1.drawing", column - 0.085, min(first - 0.08, end - 0.165), column + 0.165,
            max(last + 0.08, end + 0.165))
        box(cell, "mcon.drawing", column - 0.085, end - 0.085, column + 0.085, end + 0.085)
    box(cell, "met1.drawing", columns[0] - 0.16, source_bar - 0.16, columns[-1 - fingers % 2] + 0.16,
        source_bar + 0.16)
    box(cell, "met1.drawing", columns[1] - 0.16, drain_bar - 0.16, columns[-1 - (fingers + 1) % 2] + 0.16,
        drain_bar + 0.16)

    stubs = [(gate, gx, gy), (drain, columns[1], drain_bar)]
    if source == rail:
        box(cell, "met1.drawing", columns[0] - 0.16, RAIL / 2, columns[0] + 0.16, source_bar)
    else:
        stubs.append((source, columns[0], source_bar))
    return columns[-1] + 0.35 - x, drain_bar + 0.16, stubs


def resistor(cell, x, model, nets, sizes, longest):
    """Poly resistor in straight segments of at most `longest` um, stacked and joined in series on met1."""
    first, last, body = nets
    if body != "vss":
        sys.exit(f"{model} with its body on {body}")
    width, length = sizes["w"], sizes["l"]
    count = math.ceil(length / longest - 1e-9)
    segment = snap(length / count)
    pitch = snap(width + 0.65)
    marker = "urpm" if "xhigh" in model else "rpm.drawing"
    x0 = x + 2.7
    x1 = x0 + segment
    half = width / 2
    rows = [ROW_BASE + 0.5 + half + i * pitch for i in range(count)]
    slots = max(1, int((width - 0.35) / 0.52 + 1e-6) + 1)
    metal = max(half - 0.05, 0.16)
    for y in rows:
        box(cell, "poly.drawing", x0 - 2.08, y - half, x1 + 2.08, y + half)
        box(cell, "poly.res", x0, y - half, x1, y + half)
        box(cell, "psdm.drawing", x0 - 2.19, y - half - 0.11, x1 + 2.19, y + half + 0.11)
        box(cell, "npc.drawing", x0 - 2.175, y - half - 0.095, x1 + 2.175, y + half + 0.095)
        box(cell, marker, x0 - 2.28, y - half - 0.46, x1 + 2.28, y + half + 0.46)
        for left, right in ((x1, x1 + 2.0), (x0 - 2.0, x0)):
            for k in range(slots):
                sy = y + (k - (slots - 1) / 2) * 0.52
                box(cell, "licon1.drawing", left, sy - 0.095, right, sy + 0.095)
            box(cell, "li1.drawing", left - 0.08, y - half, right + 0.08, y + half)
            cuts(cell, "mcon.drawing", left, y - metal, right, y + metal, 0.17, 0.19, margin=0.06)
            box(cell, "met1.drawing", left - 0.055, y - metal, right + 0.05, y + metal)

    # series joints, alternately at the right and the left end
    ends = (x1 + 1.0, x0 - 1.0)
    for i in range(count - 1):
        box(cell, "met1.drawing", ends[i % 2] - 0.16, rows[i], ends[i % 2] + 0.16, rows[i + 1])
    stubs = [(first, ends[1], rows[0])]
    if count % 2:
        stubs.append((last, ends[0], rows[-1]))
    else:
        box(cell, "met1.drawing", ends[1] - 0.75 - 0.13, rows[-1] - 0.16, ends[1], rows[-1] + 0.16)
        stubs.append((last, ends[1] - 0.75, rows[-1]))
    return x1 + 2.7 - x, rows[-1] + half + 0.46, stubs


def mim(cell, x, model, nets, sizes):
    """MIM capacitor: top plate (first terminal) on met4, bottom plate on met3, both taken down to met2."""
    top, bottom = nets
    width, length = sizes["w"], sizes["l"]
    x0, y0 = x + 2.5, ROW_BASE
    x1, y1 = x0 + width, y0 + length
    middle = snap((y0 + y1) / 2)
    box(cell, "capm.drawing", x0, y0, x1, y1)
    box(cell, "met3.drawing", x0 - 0.2, y0 - 0.2, x1 + 1.2, y1 + 0.2)
    cuts(cell, "via3.drawing", x0, y0, x1, y1, 0.2, 0.2, margin=0.4)
    box(cell, "met4.drawing", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)

    # The top plate leaves on met4 to its own met3 pad, 1.4 um from the bottom plate (capm.2b, capm.11).
    box(cell, "met4.drawing", x0 - 2.2, middle - 0.3, x0 + 0.5, middle + 0.3)
    box(cell, "met3.drawing", x0 - 2.2, middle - 0.3, x0 - 1.6, middle + 0.3)
    box(cell, "via3.drawing", x0 - 2.0, middle - 0.1, x0 - 1.8, middle + 0.1)
    via2(cell, x0 - 1.9, middle)
    via2(cell, x1 + 0.7, middle)
    return width + 4.7, y1 + 0.2, [(top, x0 - 1.9, middle), (bottom, x1 + 0.7, middle)]


# blocks: nMOS in a row over the vss rail, pMOS in a row mirrored under the vdd rail, resistors and
# capacitors in whichever row is shorter, and a channel between the rows with one met1 track a net

TRACK = 0.46     # channel pitch: 0.26 um met1 tracks; stubs from both sides end 0.14 um apart
CLEAR = 0.45     # closest stubs of two nets from opposite rows that share a place
STUB = 0.26      # met2 stub width; two stubs of one net from opposite rows meet exactly or keep met2.2's 0.14 um


def rows(devices, longest):
    """Draw both rows, each in its own frame, with the pMOS wells and their taps; resistors and
    capacitors go to the shorter row. Consecutive devices overlap in x across the rows, and a device
    moves right until the channel can order its stubs against the other row's."""
    halves = {"vss": gdstk.Cell("bottom"), "vdd": gdstk.Cell("top")}
    cursor, start, stubs, height = {"vss": 1.2, "vdd": 1.2}, {"vss": 1.2, "vdd": 1.2}, [], {"vss": 0, "vdd": 0}
    above, wells, last = {}, [], None
    for name, model, nets, sizes in devices:
        pmos = "pfet" in model
        if "fet" in model:
            rail = "vdd" if pmos else "vss"
        else:
            rail = min(cursor, key=lambda r: (cursor[r], r))
        other = "vss" if rail == "vdd" else "vdd"
        if "fet" in model:
            draw = lambda cell, x: transistor(cell, x, model, nets, sizes, rail)
        elif "res" in model:
            draw = lambda cell, x: resistor(cell, x, model, nets, sizes, longest)
        elif "cap_mim" in model:
            draw = lambda cell, x: mim(cell, x, model, nets, sizes)
        else:
            sys.exit(f"{name}: no drawing for {model}")
        offsets = [(net, sx) for net, sx, _ in draw(gdstk.Cell("trial"), 0.0)[2] if net != rail]
        facing = [(net, sx) for net, sx, _, r in stubs if r == other and net != other]
        x = max(cursor[rail], start[other])
        if rail == "vdd" and last is not None and last != pmos:
            x = max(x, cursor[rail] + 0.6)
        while not fits(x, offsets, facing, rail, above):
            x = snap(x + 0.05)
        width, top, found = draw(halves[rail], x)
        stubs += [(net, sx, sy, rail) for net, sx, sy in found]
        height[rail] = max(height[rail], top)
        start[rail], cursor[rail] = x, x + width
        if rail == "vdd":
            last = pmos
            if pmos:
                wells.append((x, x + width))

    # Each run of pMOS has its own well, tapped under the vdd rail.
    for low, high in merged(wells, gap=1.3):
        box(halves["vdd"], "nwell.drawing", low, 0, high, height["vdd"] + 0.3)
        strap(halves["vdd"], "nsdm.drawing", low + 0.3, high - 0.3, 0.5)
    return halves, stubs, height, max(cursor.values()) + 0.8


def merged(spans, gap=0.0):
    """Spans joined where they touch or lie closer than `gap`."""
    out = []
    for low, high in sorted(spans):
        if out and low < out[-1][1] + gap + 1e-6:
            out[-1] = (out[-1][0], max(out[-1][1], high))
        else:
            out.append((low, high))
    return out


def fits(x, offsets, facing, rail, above):
    """Whether a device at x keeps the channel's order free of cycles; if so, its order is added to `above`.
    Two nets' stubs from opposite rows in one place ask for the lower row's net on the lower track."""
    pairs = []
    for net, sx in offsets:
        for other, fx in facing:
            gap = abs(x + sx - fx)
            if net == other and 0.001 < gap < STUB + 0.14:
                return False
            if net != other and gap < CLEAR + 0.001:
                pairs.append((other, net) if rail == "vdd" else (net, other))
    trial = {k: set(v) for k, v in above.items()}
    for low, high in pairs:
        trial.setdefault(low, set()).add(high)
    if any(reaches(trial, high, low) for low, high in pairs):
        return False
    above.update(trial)
    return True


def reaches(graph, start, goal):
    seen, todo = set(), [start]
    while todo:
        node = todo.pop()
        if node == goal:
            return True
        if node not in seen:
            seen.add(node)
            todo += graph.get(node, ())
    return False


def tracks(spans, below=None):
    """Left-edge packing of spans (net, low, high), whose ends reach 0.2 um past: net -> track index.
    A net in `below[n]` takes a lower track than n."""
    below = below or {}
    index, track = {}, 0
    while len(index) < len(spans):
        ready = sorted((s for s in spans if s[0] not in index and below.get(s[0], set()) <= {
            n for n, t in index.items() if t < track}), key=lambda s: s[1])
        end = None
        for net, low, high in ready:
            if end is None or low - 0.2 >= end + 0.2 + 0.14:
                index[net], end = track, high
        if end is None:
            sys.exit(f"channel constraints form a cycle among {sorted(s[0] for s in spans if s[0] not in index)}")
        track += 1
    return index


def block(name, devices, ports, longest=7.0, width=None):
    """One block; its cell, width, height and the y of each port's track, which reaches x = 0."""
    halves, stubs, height, natural = rows(devices, longest)
    width = natural if width is None else width
    cell = gdstk.Cell(name)

    # a rail's net in the channel is tied to the rail at the block's left end
    channel = [s for s in stubs if s[0] != s[3]]
    if any(s[0] == "vss" for s in channel):
        channel.append(("vss", 0.3, RAIL - 0.3, "vss"))
    if any(s[0] == "vdd" for s in channel):
        channel.append(("vdd", 0.8, RAIL - 0.3, "vdd"))
    points = {}
    for net, x, _, _ in channel:
        points.setdefault(net, []).append(x)
    for net in ports:
        if net not in ("vdd", "vss"):
            points.setdefault(net, []).append(0.0)
    spans = [(net, min(xs), max(xs)) for net, xs in points.items()]
    lonely = [net for net, xs in points.items() if len(xs) < 2]
    if lonely:
        sys.exit(f"{name}: nets with one terminal: {lonely}")

    # a stub from the lower row must end below one from the upper row in the same place
    below = {}
    for net, x, _, rail in channel:
        if rail == "vdd":
            below.setdefault(net, set()).update(
                n for n, sx, _, r in channel if r == "vss" and n != net and abs(sx - x) < CLEAR - 0.001)
    index = tracks(spans, below)
    base = snap(height["vss"] + 0.5)
    count = max(index.values()) + 1
    total = snap(base + count * TRACK + 0.3 + height["vdd"])

    def track_y(net):
        return snap(base + 0.2 + index[net] * TRACK)

    # rows: the upper one mirrored about the block's middle
    cell.add(*halves["vss"].polygons)
    for polygon in halves["vdd"].polygons:
        cell.add(polygon.copy().mirror((0, total / 2), (1, total / 2)))
    # A terminal on its own row's rail drops straight onto it, near the rail's inner edge, away from
    # the vias of the block that shares the rail.
    for net, x, y, rail in stubs:
        if net == rail:
            y, target = (y, RAIL - 0.3) if rail == "vss" else (total - y, total - RAIL + 0.3)
            via1(cell, x, y)
            box(cell, "met2.drawing", x - 0.13, min(y, target) - 0.16, x + 0.13, max(y, target) + 0.16)
            via1(cell, x, target)
    for net, x, y, rail in channel:
        y = y if rail == "vss" else total - y
        target = track_y(net)
        via1(cell, x, y)
        box(cell, "met2.drawing", x - 0.13, min(y, target) - 0.16, x + 0.13, max(y, target) + 0.16)
        via1_track(cell, x, target)
    for net, low, high in spans:
        box(cell, "met1.drawing", 0 if net in ports else low - 0.2, track_y(net) - 0.13, high + 0.2,
            track_y(net) + 0.13)

    # rails over their taps
    box(cell, "met1.drawing", 0, 0, width, RAIL)
    box(cell, "met1.drawing", 0, total - RAIL, width, total)
    strap(cell, "psdm.drawing", 0.3, width - 0.3, 0.5)
    pins = {net: track_y(net) for net in ports if net in index}
    return cell, natural, total, pins


def strap(cell, implant, x0, x1, y):
    """A tap under a rail: 1 um of tap, contacts and li up to the rail's met1."""
    box(cell, "tap.drawing", x0, y, x1, y + 1.0)
    box(cell, implant, x0 - 0.3, y - 0.125, x1 + 0.3, y + 1.125)
    box(cell, "li1.drawing", x0, y + 0.2, x1, y + 0.8)
    # contacts on a fixed 0.5 um grid, so that the taps of two blocks sharing a rail overlap exactly
    for k in range(math.ceil((x0 + 0.12) / 0.5), math.floor((x1 - 0.29) / 0.5) + 1):
        box(cell, "licon1.drawing", k * 0.5, y + 0.415, k * 0.5 + 0.17, y + 0.585)
        box(cell, "mcon.drawing", k * 0.5, y + 0.415, k * 0.5 + 0.17, y + 0.585)


# the prescaler: the blocks stacked, each mirrored on the one below so that they share rails, with a
# channel of met2 tracks on their left; D1 at the top over the retiming converters and D2, the four
# phase converters between D2 and the mux

ORDER = ["xmux", "xc3", "xc2", "xc1", "xc0", "xd2", "xc4", "xc5", "xd1"]

# devices drawn first in each block, next to its pins on the left; the rest follow in the schematic's order
FIRST = {
    "cml_div2": ["xcp", "xrsp", "xcn", "xrsn", "xrlip", "xrlin", "xm1", "xm2", "xm3", "xm4", "xmca", "xmcb",
                 "xmra", "xrlqp", "xrlqn", "xm5", "xm6", "xm7", "xm8", "xmcc", "xmcd", "xmrb"],
    "cml2cmos": ["xcsp", "xcsn", "xrsp", "xrsn", "xmdio", "xmhp", "xmhn", "xmfp", "xmfn", "xmsp", "xmsn", "xmpkp",
                 "xmpkn", "xna", "xpa", "xnb", "xpb", "xnc1", "xpc1", "xnc2", "xpc2", "xda", "xdan", "xdap", "xdbn",
                 "xdbp"],
    "cml2cmos_ac": ["xccp", "xccn", "xg1np", "xg1pp", "xg1nn", "xg1pn", "xrfnp", "xrfpp", "xrfnn", "xrfpn",
                    "xg2np", "xg2pp", "xg2nn", "xg2pn", "xna", "xpa", "xnb", "xpb", "xnc1", "xpc1", "xnc2", "xpc2",
                    "xda", "xdan", "xdap", "xdbn", "xdbp"],
    "phase_mux": ["xn0_", "xn1_", "xn2_", "xn3_", "xout_", "xck0_", "xck1_", "xck2_", "xck3_"],
}


def floorplan(model, devices):
    first = FIRST.get(model, [])

    def rank(item):
        position, (name, *_) = item
        return next((k for k, prefix in enumerate(first) if name == prefix or name.startswith(prefix) and
                     prefix.endswith("_")), len(first)), position
    return [device for _, device in sorted(enumerate(devices), key=rank)]
PHASES = ["ph0", "ph1", "ph2", "ph3"]
STRAPS = 6.0    # room on the right for the vss and vdd straps


def prescaler():
    library = subcircuits("analog/cml_div2.sp", "analog/cml2cmos.sp", "analog/cml2cmos_ac.sp",
                          "analog/phase_mux.sp", "analog/top/prescaler.sp")
    top_block = library["prescaler"]
    instances = {words[0]: words for words in top_block["body"]}

    # one cell for each block with its own sizes or supply ties
    kinds = {}
    for name in ORDER:
        words = instances[name]
        terms = [w for w in words[1:] if "=" not in w]
        model, nets = terms[-1], terms[:-1]
        ports = library[model]["ports"]
        tied = tuple(p for p, n in zip(ports, nets) if n in ("vdd", "vss") and p not in ("vdd", "vss"))
        kinds[name] = (model, tuple(w for w in words[1:] if "=" in w), tied, dict(zip(ports, nets)))

    def draw(key, width):
        model, params, tied = key
        values = {k: expression(v, {}) for k, v in (w.split("=", 1) for w in params)}
        name = next(n for n in ORDER if kinds[n][:3] == key)
        ports = library[model]["ports"]
        local = [kinds[name][3][p] if p in tied else p for p in ports]
        devices = floorplan(model, flatten(library, model, local, values))
        return block(f"{model}_{name[1:]}", devices, [p for p in ports if p not in tied], width=width)

    keys = list(dict.fromkeys(kinds[n][:3] for n in ORDER))
    width = max(draw(key, None)[1] for key in keys) + STRAPS
    cells = {key: draw(key, width) for key in keys}

    top = gdstk.Cell("prescaler")
    y, pins, rails = 0.0, [], {"vss": [], "vdd": []}
    for k, name in enumerate(ORDER):
        model, params, tied, mapping = kinds[name]
        cell, _, height, cell_pins = cells[(model, params, tied)]
        if k % 2 == 0:
            top.add(gdstk.Reference(cell, (0, y)))
            pins += [(mapping[p], y + py) for p, py in cell_pins.items()]
            rails["vss"].append(y)
            rails["vdd"].append(y + height - RAIL)
        else:
            origin = y + height
            top.add(gdstk.Reference(cell, (0, origin), x_reflection=True))
            pins += [(mapping[p], origin - py) for p, py in cell_pins.items()]
            rails["vss"].append(origin - RAIL)
        y += height - RAIL

    # one met2 track a net on the left; the four phases run the same length between the converters and the mux
    ports = [p for p in top_block["ports"] if p not in ("vdd", "vss")]
    spans = {}
    for net, py in pins:
        low, high = spans.get(net, (py, py))
        spans[net] = (min(low, py), max(high, py))
    missing = set(ports) - set(spans)
    if missing:
        sys.exit(f"ports with no pin: {sorted(missing)}")
    low, high = min(spans[p][0] for p in PHASES), max(spans[p][1] for p in PHASES)
    spans.update({p: (low, high) for p in PHASES})
    spans = {net: (a, max(b, a + 0.4)) for net, (a, b) in spans.items()}
    index = tracks([(net, a, b) for net, (a, b) in spans.items()])
    for net, (a, b) in spans.items():
        x = -0.6 - index[net] * TRACK
        box(top, "met2.drawing", x - 0.13, a - 0.2, x + 0.13, b + 0.2)
        if net in ports:
            label(top, "met2", net, x, a)
    for net, py in pins:
        x = -0.6 - index[net] * TRACK
        box(top, "met1.drawing", x, py - 0.13, 0.2, py + 0.13)
        via1_track(top, x, py)

    # supply straps on the right, with vias onto every rail of their own
    for net, x in (("vss", width - 5.5), ("vdd", width - 2.5)):
        box(top, "met2.drawing", x, 0, x + 2.0, y + RAIL)
        for rail in rails[net]:
            cuts(top, "via.drawing", x, rail, x + 2.0, rail + RAIL, 0.15, 0.17, margin=0.1)
        label(top, "met2", net, x + 1.0, 1.0)
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: prescaler.py OUT.gds")
    top = prescaler()
    library = gdstk.Library("echlo_prescaler", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(sys.argv[1])
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{sys.argv[1]}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
