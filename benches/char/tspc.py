#!/usr/bin/env python3
"""Clock-to-Q, setup and hold of the counter's TSPC flip-flop at one corner."""
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

PERIOD = 1.52e-9  # 650 MHz, the counter's clock
EDGE = 3 * PERIOD + 0.5e-9  # the clock edge under test: the fourth rising edge at the source
LOADS_FF = [2, 5, 10, 20]
TIMING_LOAD_FF = 5
MARGIN = 0.10  # setup and hold: clock-to-Q 10% longer than with the data well clear of the edge

# name, subcircuit parameters
FLOPS = [
    ("counter", ""),
    ("retime", "wl=0.84 wo=1.26"),
]

SETUP_OFFSETS_PS = list(range(-40, 241, 5))
HOLD_OFFSETS_PS = list(range(-100, 141, 5))


def deck(header, netlist, flop_params, load_ff, data_wave, sweep):
    """One flop driven by pcount_inv buffers; the data edge moves with the parameter offset."""
    lines = [
        "TSPC flip-flop timing",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        ".param offset=0",
        "vdd vdd 0 {vdd}",
        f"vck cks 0 pulse({{vdd}} 0 0.5n 40p 40p {PERIOD / 2 * 1e12 - 40:.0f}p {PERIOD * 1e12:.0f}p)",
        "xck vdd 0 cks ck pcount_inv wn=0.84 wp=1.68",
        f"vd ds 0 {data_wave}",
        "xd vdd 0 ds d pcount_inv wn=0.84 wp=1.68",
        f"xdut vdd 0 ck d q qb 0 vdd pcount_flop {flop_params}",
        f"cload q 0 {load_ff}f",
        ".control",
        "set num_threads=1",
    ]
    lines += [f"foreach value {' '.join(f'{x}p' for x in sweep)}",
              "  alterparam offset = $value",
              "  reset",
              f"  tran 1p {(EDGE + 1.2e-9) * 1e9:.3f}n 0 2p",
              "  let vmid = v(vdd)[0]/2",
              "  let tck = -1",
              "  let tq = -1",
              "  let td = -1",
              "  meas tran tck when v(ck)=$&vmid rise=4",
              "  meas tran tq when v(q)=$&vmid cross=last",
              "  meas tran td when v(d)=$&vmid cross=last",
              "  let final = v(q)[length(v(q))-1]/v(vdd)[0]",
              "  echo \"row $value $&tck $&tq $&td $&final\"",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def data_source(kind):
    """Data waveforms at the source (the buffer inverts): capture 1 or 0 at the edge under test.

    setup: data settles offset before the edge; hold: data is right well before and leaves offset after it.
    """
    edge_ns = EDGE * 1e9
    if kind == "setup_rise":  # d = 0, rises offset before the edge, q rises
        return f"pwl(0 {{vdd}} {{{edge_ns}n-offset}} {{vdd}} {{{edge_ns}n-offset+40p}} 0)"
    if kind == "setup_fall":  # d = 1 (captured at earlier edges), falls offset before the edge, q falls
        return f"pwl(0 0 {{{edge_ns}n-offset}} 0 {{{edge_ns}n-offset+40p}} {{vdd}})"
    if kind == "hold_rise":  # d = 0, rises 1 ns ahead, falls again offset after the edge; q must rise
        return (f"pwl(0 {{vdd}} {edge_ns - 1:.3f}n {{vdd}} {edge_ns - 0.96:.3f}n 0 "
                f"{{{edge_ns}n+offset}} 0 {{{edge_ns}n+offset+40p}} {{vdd}})")
    if kind == "hold_fall":  # d = 1, falls 1 ns ahead, rises again offset after the edge; q must fall
        return (f"pwl(0 0 {edge_ns - 1:.3f}n 0 {edge_ns - 0.96:.3f}n {{vdd}} "
                f"{{{edge_ns}n+offset}} {{vdd}} {{{edge_ns}n+offset+40p}} 0)")
    raise ValueError(kind)


def parse_rows(text):
    """Rows 'row OFFSET TCK TQ TD FINAL' from the ngspice log, as floats in seconds."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        fields = line.split()
        if len(fields) != 6:
            raise ValueError(f"garbled row: {line!r}")
        offset = fields[1]
        scale = 1e-12 if offset.endswith("p") else 1.0
        values = [float(offset.rstrip("p")) * scale] + [float(x) for x in fields[2:]]
        if not all(math.isfinite(x) for x in values):
            raise ValueError(f"garbled row: {line!r}")
        rows.append(values)
    if not rows:
        raise ValueError("no rows in the log")
    return rows


def clock_to_q(rows, rising):
    """Clock-to-Q for each row, None where q never reached the captured level after the edge."""
    delays = []
    for _, tck, tq, _, final in rows:
        good = final > 0.5 if rising else final < 0.5
        delays.append(tq - tck if good and tck > 0 and tq > tck else None)
    return delays


def threshold(offsets, delays, margin=MARGIN):
    """Smallest offset from which on every delay is within (1 + margin) of the settled one.

    The settled delay is the one at the largest offset; offsets need not be sorted.
    """
    if len(offsets) != len(delays) or not offsets:
        raise ValueError("offsets and delays must be equal, non-empty lists")
    pairs = sorted(zip(offsets, delays), key=lambda pair: pair[0])
    settled = pairs[-1][1]
    if settled is None or not settled > 0:
        raise ValueError("no valid delay with the data well clear of the edge")
    limit = (1 + margin) * settled
    best = pairs[-1][0]
    for offset, delay in reversed(pairs):
        if delay is None or delay > limit:
            break
        best = offset
    return best


def worst(*values):
    """The largest requirement, or an error if any is missing."""
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise ValueError("missing value")
    return max(values)


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Error" in done.stdout:
        sys.exit(f"ngspice failed on {name}:\n{log[-2000:]}")
    return parse_rows(log)


def characterise(folder, header, netlist, name, params):
    row = {"flop": name}
    timing = {}
    for kind, sweep in [("setup_rise", SETUP_OFFSETS_PS), ("setup_fall", SETUP_OFFSETS_PS),
                        ("hold_rise", HOLD_OFFSETS_PS), ("hold_fall", HOLD_OFFSETS_PS)]:
        rows = run(folder, f"{name}_{kind}",
                   deck(header, netlist, params, TIMING_LOAD_FF, data_source(kind), sweep))
        # data-to-clock time at the flop's pins: ahead of the edge for setup, after it for hold
        sign = 1 if kind.startswith("setup") else -1
        offsets = [sign * (tck - td) for _, tck, _, td, _ in rows]
        delays = clock_to_q(rows, rising=kind.endswith("rise"))
        timing[kind] = threshold(offsets, delays)
    table = []
    for load in LOADS_FF:
        cq = {}
        for kind in ["setup_rise", "setup_fall"]:
            rows = run(folder, f"{name}_{load}f_{kind}",
                       deck(header, netlist, params, load, data_source(kind), [300]))
            cq[kind] = clock_to_q(rows, rising=kind.endswith("rise"))[0]
            if cq[kind] is None:
                sys.exit(f"{name} at {load} fF did not capture ({kind})")
        table.append(dict(row, load_ff=load,
                          cq_rise_ps=round(cq["setup_rise"] * 1e12, 1),
                          cq_fall_ps=round(cq["setup_fall"] * 1e12, 1),
                          setup_rise_ps=round(timing["setup_rise"] * 1e12, 1),
                          setup_fall_ps=round(timing["setup_fall"] * 1e12, 1),
                          hold_rise_ps=round(timing["hold_rise"] * 1e12, 1),
                          hold_fall_ps=round(timing["hold_fall"] * 1e12, 1)))
    return table


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    open(netlist).close()
    table = []
    for name, params in FLOPS:
        table += characterise(folder, header, netlist, name, params)
    out = folder / f"tspc_{corner}.csv"
    with open(out, "w", newline="") as handle:
        handle.write(f"# generated by benches/char/tspc.py at corner {corner} (signoff sim signoff/echlo.toml char_tspc); "
                     "pcount_flop driven by pcount_inv, setup and hold at 5 fF for a 10% longer clock-to-Q\n")
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    retime = [r for r in table if r["flop"] == "retime" and r["load_ff"] == TIMING_LOAD_FF][0]
    print(f"tspc_cq_ps = {worst(retime['cq_rise_ps'], retime['cq_fall_ps'])}")
    print(f"tspc_setup_ps = {worst(retime['setup_rise_ps'], retime['setup_fall_ps'])}")
    print(f"tspc_hold_ps = {worst(retime['hold_rise_ps'], retime['hold_fall_ps'])}")


if __name__ == "__main__":
    main()
