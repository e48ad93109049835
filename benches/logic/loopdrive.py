"""The model loop around the RTL: one model step a reference period, its edges placed in the Verilog harness.

At the start of each reference window (the reference's falling edge, as model.timedomain.Loop counts them) the
driver reads the logic's outputs, steps the model one period with them and hands the period's fb edges, the
PFD's UP-or-DN pulse and the cntclk period to tb_logic.sv, which makes the edges itself.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.network import Filter  # noqa: E402
from model.timedomain import Loop  # noqa: E402

import rules  # noqa: E402

# The architecture's filter, with the oscillator's 0.6 pF on vctrl
FILTER = Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12)
T_REF_NS = 10.0
VMID = 0.85
FORCE_STEP = rules.GAIN_STEP_MV / 1000


def icp(icode):
    return rules.icp_ua(icode) * 1e-6


def now_ns():
    return get_sim_time("ns")


def no_oscillation(vctrl):
    return np.zeros_like(np.asarray(vctrl, float))


@dataclass
class Outputs:
    vco_en: int
    band: int
    force: float | None
    cp_en: int
    pfd_en: int
    icode: int
    div_rst: int
    pre_count: int
    count: int
    gate_en: int
    locked: int
    lor: int


@dataclass
class Record:
    """What the driver keeps of each window for the cases' checks."""
    time_ns: list = field(default_factory=list)
    vctrl: list = field(default_factory=list)
    fb: list = field(default_factory=list)
    edges: int = 0
    crowded: int = 0        # windows with more than one fb edge


class LoopDriver:
    def __init__(self, dut, tuning, *, release_seed=1, release_latency=rules.RELEASE_LATENCY):
        self.dut = dut
        self.tuning = tuning
        self.loop = Loop(FILTER, vctrl=0.0, fb_first=None)
        self.offset_ns = None
        self.running = False
        self.release_at_ns = None
        self.release_latency = release_latency
        self.random = np.random.default_rng(release_seed)
        self.gap = None             # (last edge, return edge) of a lost reference, sim ns
        self.swallow = 0
        self.slot = 0
        self.fb_trigger = 0
        self.updn_slot = 0
        self.cnt_running = False
        self.record = Record()
        self.last = None
        self.outputs = None
        self.first_counts = []      # (sim ns of the release edge, first count in VCO cycles)
        self.stopped = False

    # Time

    def edge_ns(self, index=None):
        """Simulation time of the model's reference edge `index` (default: the next window's)."""
        return self.offset_ns + 1e9 * self.loop.reference_edge(index)

    def shift_reference(self, delay_ns):
        self.loop.shift_reference(delay_ns * 1e-9)

    # Outputs of the logic

    def read(self):
        dut = self.dut
        force = None
        if int(dut.force_vmid.value):
            force = VMID
        if int(dut.force_low.value):
            force = VMID - FORCE_STEP
        if int(dut.force_high.value):
            force = VMID + FORCE_STEP
        pre_p_m1, pre_s = int(dut.pre_p_m1.value), int(dut.pre_s.value)
        p_m1, s = int(dut.p_m1.value), int(dut.s.value)
        return Outputs(vco_en=int(dut.vco_en.value), band=int(dut.band.value), force=force,
                       cp_en=int(dut.cp_en.value), pfd_en=int(dut.pfd_en.value), icode=int(dut.icode.value),
                       div_rst=int(dut.div_rst.value), pre_count=4 * (pre_p_m1 + 1) - pre_s,
                       count=4 * (p_m1 + 1) - s, gate_en=int(dut.gate_en.value), locked=int(dut.locked.value),
                       lor=int(dut.lor.value))

    # Main loop

    async def run(self):
        """Step the model at every window; start it at the next reference edge of the harness."""
        if self.offset_ns is None:
            # The harness's grid moves with every return of the reference, so take it from a real edge.
            await RisingEdge(self.dut.refclk)
            self.offset_ns = now_ns() + T_REF_NS
        while not self.stopped:
            start = self.edge_ns() - 0.5 * T_REF_NS + 0.001
            wait = round((start - now_ns()) * 1000)
            if wait > 0:
                await Timer(wait, "ps")
            self.step()

    def step(self):
        out = self.read()
        self.outputs = out
        loop = self.loop
        edge = self.edge_ns()
        vctrl = loop.vctrl

        oscillator = self.tuning.curve(out.band) if out.vco_en else no_oscillation
        # The model has no input for a missing reference: its pump is taken as held while the edge is gone.
        present = self.gap is None or not (self.gap[0] < edge < self.gap[1] - 0.01)
        enable = bool(out.cp_en and out.pfd_en and present)

        # Dividers: held, or released by the VCO-rate latch at this window's reference edge
        if out.div_rst:
            if self.running or self.release_at_ns is not None:
                loop.park()
            self.running = False
            self.release_at_ns = None
        elif not self.running and self.release_at_ns is None:
            self.release_at_ns = edge
            self.release_count = out.pre_count

        # A swallowed fb pulse is one period counted twice over.
        def n_inst():
            count = out.count
            if self.swallow:
                self.swallow = 0
                count *= 2
            return count

        result = loop.step(tuning=oscillator, n_inst=n_inst, i_cp=icp(out.icode), enable=enable,
                           force=out.force is not None, vmid=out.force if out.force is not None else VMID)
        self.last = result

        if self.release_at_ns is not None and not self.running:
            # First fb edge: the latch's VCO edge, nearest the reference edge, then the first count and the
            # counter's own latency, in cycles of the oscillator as it runs now.
            frequency = float(oscillator(np.array([loop.vctrl]))[0])
            if frequency > 0:
                quantum = self.random.uniform(-0.5, 0.5)
                cycles = self.release_count + self.release_latency + quantum
                first = self.release_at_ns + 1e9 * cycles / frequency
                delay = (first - self.edge_ns()) * 1e-9
                self.first_counts.append((self.release_at_ns, self.release_count))
                loop.release(delay)
                self.running = True
                self.release_at_ns = None

        # Edges into the harness
        dut = self.dut
        for offset in result.fb_edges:
            at = max(edge + 1e9 * offset, now_ns() + 0.002)
            getattr(dut, f"fb_at{self.slot}").value = at
            self.fb_trigger ^= 1 << self.slot
            self.slot = (self.slot + 1) % 4
        if result.fb_edges:
            dut.fb_trigger.value = self.fb_trigger
        self.record.edges += len(result.fb_edges)
        self.record.crowded += len(result.fb_edges) > 1

        if enable and (result.up > 0 or result.dn > 0 or result.updn):
            start = edge + (min(result.fb, 0.0) * 1e9 if np.isfinite(result.fb) else 0.0)
            stop = start + 1e9 * max(result.up, result.dn)
            window_end = edge + 0.5 * T_REF_NS
            stop = window_end + 0.5 if result.updn else min(stop, window_end - 0.3)
            start = max(start, now_ns() + 0.002)
            if stop > start:
                name = "ab"[self.updn_slot]
                getattr(dut, f"updn_on_{name}").value = start
                getattr(dut, f"updn_off_{name}").value = stop
                trigger = getattr(dut, f"updn_trigger_{name}")
                trigger.value = 1 - int(trigger.value)
                self.updn_slot ^= 1

        if out.vco_en:
            frequency = float(oscillator(np.array([loop.vctrl]))[0])
            dut.cnt_period.value = 1e9 * rules.COUNT_DIVIDE / frequency
            if not self.cnt_running:
                dut.cnt_trigger.value = 1 - int(dut.cnt_trigger.value)
                self.cnt_running = True
        elif self.cnt_running:
            dut.cnt_period.value = 0.0
            self.cnt_running = False

        self.record.time_ns.append(edge)
        self.record.vctrl.append(vctrl)
        self.record.fb.append(result.fb)

    # Loss of reference

    def lose(self, last_edge_ns):
        self.gap = (last_edge_ns, float("inf"))

    def restore(self, shift_ns, windows_ahead=3):
        """Shift the reference grid and return the simulation time of its first edge back."""
        self.shift_reference(shift_ns)
        back = self.edge_ns(self.loop.index + windows_ahead)
        self.gap = (self.gap[0], back)
        return back
