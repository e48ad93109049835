"""Edge timing noise of the blocks: flattening, the traced path and the held node's share, on known circuits."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import scripts  # noqa: E402

edges = scripts.load("model_edges", "benches/model/edges.py")

NETLIST = """
* inverter with a size parameter
.subckt inv vdd vss a y wn=0.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15
.ends inv
.subckt chain vdd vss in out size=1
x1 vdd vss in a inv wn={0.42*size}
x2 vdd vss a b inv
x3 vdd vss b out inv wn=0.84 ; last stage
cw_b b vss 2f
xr b side vss sky130_fd_pr__res_xhigh_po w=0.35 l=1
.ends chain
.subckt nand vdd vss a b y
xna y a i vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xnb i b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends nand
.subckt pair vdd vss inp inn outp outn
xm1 outn inp s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xm2 outp inn s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtail s vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
"""


def flat_chain(size="2"):
    cells = edges.cells_of(NETLIST)
    return edges.flatten(cells, f"xc vdd 0 in out chain size={size}".split())


def test_flatten_names_nodes_by_path_and_evaluates_parameters():
    flat = flat_chain()
    lines = {line.split()[0]: line for line in flat.lines}
    assert lines["xxc__x1__xn"] == ("xxc__x1__xn xc__a in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 "
                                    "ad=0.2436")
    assert "w=1.68" in lines["xxc__x1__xp"]
    assert "w=0.84" in lines["xxc__x3__xn"] and "w=0.42" in lines["xxc__x2__xn"]
    assert lines["cxc__cw_b"] == "cxc__cw_b xc__b 0 2e-15"
    assert {"xc__a", "xc__b", "xc__side"} <= flat.nets
    assert len([d for d in flat.devices if d.mos]) == 6


@pytest.mark.parametrize("line", ["xc vdd 0 in chain", "xc vdd 0 in out chain size={nowhere}"])
def test_flatten_refuses_what_it_cannot_place(line):
    with pytest.raises(edges.EdgeError):
        edges.flatten(edges.cells_of(NETLIST), line.split())
    with pytest.raises(edges.EdgeError):
        edges.flatten(edges.cells_of(".subckt bad a b\nvbad a b 1\n.ends\n"), "xb n1 n2 bad".split())


def ramp(time, at, rising, vdd=1.8, width=30e-12):
    shape = 0.5 * (1 + np.tanh((time - at) / width))
    return vdd * (shape if rising else 1 - shape)


def chain_waves(delays=(50e-12, 40e-12, 60e-12), side_at=None):
    time = np.linspace(0, 2e-9, 4001)
    start = 1e-9
    moments = np.cumsum((start,) + delays)
    waves = {"in": ramp(time, moments[0], True)}
    for net, at, rising in zip(("xc__a", "xc__b", "out"), moments[1:], (False, True, False)):
        waves[net] = ramp(time, at, rising)
    if side_at is not None:
        waves["xc__side"] = ramp(time, side_at, True)
    return time, waves, moments


def test_trace_follows_the_stages_back_to_the_input():
    flat = flat_chain()
    time, waves, moments = chain_waves(side_at=1.12e-9)
    found = edges.Waves(time, waves, 1.8, start=0.2e-9)
    path = edges.trace(flat.devices, found, "out", False, 1.2e-9, {"in"})
    assert [p.net for p in path] == ["out", "xc__b", "xc__a"]
    assert [p.time for p in path] == pytest.approx(list(moments[:0:-1]), abs=1e-13)
    # each slope is the tanh's, 0.9 V / 30 ps at the middle, with its sign
    assert path[0].slope == pytest.approx(-30e9, rel=0.01) and path[1].slope == pytest.approx(30e9, rel=0.01)
    assert path[0].window == pytest.approx(0.9 / 30e9, rel=0.02)
    # a node coupled through a resistor and switching later is not taken as a driver
    assert "xc__side" not in [p.net for p in path]


def test_trace_passes_through_a_stack_node():
    flat = edges.flatten(edges.cells_of(NETLIST), "xg vdd 0 a b y nand".split())
    time = np.linspace(0, 2e-9, 4001)
    # b rises first and holds; a rises last and y falls; the stack node follows y down
    waves = {"a": ramp(time, 1.0e-9, True), "b": ramp(time, 0.6e-9, True), "y": ramp(time, 1.05e-9, False),
             "xg__i": 0.9 * ramp(time, 1.04e-9, False) + 0.0}
    found = edges.Waves(time, waves, 1.8, start=0.2e-9)
    path = edges.trace(flat.devices, found, "y", False, 1.1e-9, {"a", "b"})
    assert [p.net for p in path] == ["y"]
    # the stack node is no path node of its own, and the trace ends at the input that switched last
    waves["a"] = ramp(time, 0.5e-9, True)
    waves["b"] = ramp(time, 1.0e-9, True)
    path = edges.trace(flat.devices, edges.Waves(time, waves, 1.8, start=0.2e-9), "y", False, 1.1e-9, {"a", "b"})
    assert [p.net for p in path] == ["y"]


def test_trace_takes_a_differential_pair_as_one_crossing():
    cells = edges.cells_of(NETLIST)
    flat = edges.flatten(cells, "xp vdd 0 inp inn outp outn pair".split())
    assert edges.pairs(flat.devices, {"vdd", "0"}) == {"outp": "outn", "outn": "outp"}
    time = np.linspace(0, 2e-9, 4001)
    waves = {"inp": 1.2 + 0.25 * np.tanh((time - 1e-9) / 30e-12), "inn": 1.2 - 0.25 * np.tanh((time - 1e-9) / 30e-12),
             "outp": 1.5 + 0.2 * np.tanh((time - 1.05e-9) / 30e-12),
             "outn": 1.5 - 0.2 * np.tanh((time - 1.05e-9) / 30e-12), "xp__s": 0.5 + 0 * time}
    found = edges.Waves(time, waves, 1.8, start=0.2e-9)
    path = edges.trace(flat.devices, found, "outp", True, 1.1e-9, {"inp", "inn"})
    assert len(path) == 1
    assert path[0].partner == "outn" and path[0].partner_slope == pytest.approx(-path[0].slope, rel=1e-3)


def test_trace_fails_when_the_output_never_switches():
    flat = flat_chain()
    time, waves, _ = chain_waves()
    waves["out"] = 0 * time + 1.8
    with pytest.raises(edges.EdgeError):
        edges.trace(flat.devices, edges.Waves(time, waves, 1.8, start=0.2e-9), "out", False, 1.2e-9, {"in"})


def test_node_share_known_answer():
    point = edges.Crossing("out", 1e-9, -30e9, 30e-12)
    f = np.logspace(3, 9, 13)
    current = np.full(f.shape, np.sqrt(1e-23))
    grid = np.logspace(4, np.log10(5e7), 41)
    # 10 fF at 30 V/ns is 300 µA; σ² = (1e-23/2)(30 ps)/(300 µA)² over 0 to 50 MHz
    share = edges.node_psd(f, current, [(10e-15, 0.0)], point, 100e6, grid)
    assert share == pytest.approx(np.full(grid.shape, 1e-23 * 30e-12 / (100e6 * (300e-6) ** 2)), rel=1e-9)
    # a pair charges both nodes, so the same noise moves the crossing half as far in time
    pair = edges.Crossing("out", 1e-9, -30e9, 30e-12, partner="outb", partner_slope=30e9)
    assert edges.node_psd(f, current, [(10e-15, 0.0)] * 2, pair, 100e6, grid) == pytest.approx(share / 4)
    # a node held by 1 mS (a diode) forgets its charge in C/G = 10 ps: the window is (τ/2)(1 - e^(-2T/τ))
    diode = edges.node_psd(f, current, [(10e-15, 1e-3)], point, 100e6, grid)
    assert diode == pytest.approx(share * 5e-12 * (1 - np.exp(-6)) / 30e-12, rel=1e-9)
    for bad in ([], [(0.0, 0.0)], [(10e-15, 0.0)] * 2):
        with pytest.raises(edges.EdgeError):
            edges.node_psd(f, current, bad, point, 100e6, grid)
    with pytest.raises(edges.EdgeError):
        edges.node_psd(f[f < 1e8], current[f < 1e8], [(10e-15, 0.0)], point, 100e6, grid)


def test_slow_noise_window_of_a_diode_node():
    point = edges.Crossing("out", 1e-9, -1e9, 100e-12)
    f = np.logspace(3, 9, 13)
    current = np.sqrt(1e-22 * 1e3 / f + 1e-24)
    grid = np.logspace(4, np.log10(5e7), 41)
    # at low frequency the node sits at i/G: the shift is i/(G s), the window τ(1 - e^(-T/τ)) with τ = 10 ps
    share = edges.node_psd(f, current, [(10e-15, 1e-3)], point, 100e6, grid)
    slow = 1e-22 * 1e3 / 1e4 * (10e-12 * (1 - np.exp(-10))) ** 2 / (10e-15 * 1e9) ** 2
    assert share[0] == pytest.approx(slow, rel=0.02)


def test_drivers_dropped_for_a_bench_source():
    flat = flat_chain()
    kept = edges.without_drivers(flat, "xc__a", "xc__x1__")
    assert len(kept.devices) == len(flat.devices) - 2
    assert not any(line.startswith("xxc__x1__") for line in kept.lines)
    with pytest.raises(edges.EdgeError):
        edges.without_drivers(flat, "xc__a", "xc__x3__")


def test_numbers_with_suffixes():
    assert edges.number("420000u") == pytest.approx(0.42)
    assert edges.number("2f") == pytest.approx(2e-15) and edges.number("1meg") == pytest.approx(1e6)
    with pytest.raises(edges.EdgeError):
        edges.number("w12")
