"""Discrete-time loop, one reference period a step, with the filter solved exactly between pump events.

The tristate PFD and the pump put a current into vcp: I_up while UP is high, −I_dn while DN is high and, while the
pump is enabled, the one-sided bleed −I_bleed all the time (plus any leakage). Between events that current is
constant, so the filter's state moves by the matrix exponential of its network, exactly. The oscillator runs at
f(vctrl) and its cycles are counted through the divider: the feedback edge comes when N_inst cycles have passed
since the last one, found by Newton's method on the counted phase (Gauss-Legendre quadrature of f over the
exactly known vctrl). In lock the bleed's charge, I_bleed·T_ref, must be returned by UP, so fb lags the
reference by about bleed_ratio·T_ref.

Step k covers the window from the reference's falling edge before reference edge k to the falling edge after
it, (t_k − T/2, t_k + T/2], with t_k = k·T_ref plus any reference shift. Inputs given to step() apply from the
start of its window, so an enable follows the architecture's rule of starting the PFD and pump on a falling
edge of the reference.

Typical use (a loop at lock, one band of a measured tuning):

    loop = Loop(Filter(120e-12, 11e3, 3e-12, 15e3, 1.5e-12, 0.6e-12), vctrl=0.92)
    for k in range(500):
        result = loop.step(tuning=tuning, band=12, n_inst=26, i_cp=133e-6)
        result.fb, result.up, result.dn, result.vctrl
"""
from __future__ import annotations

import copy
from dataclasses import dataclass

import numpy as np

from .network import Filter

NODES, WEIGHTS = np.polynomial.legendre.leggauss(10)
NODES = 0.5 * (NODES + 1)
WEIGHTS = 0.5 * WEIGHTS
NEWTON_STEPS = 30
TIME_TOLERANCE = 1e-17


@dataclass(frozen=True)
class Step:
    """What one reference period gave. Times are in seconds, relative to the window's reference edge."""

    index: int
    fb: float                 # fb edge nearest the reference edge, positive when fb lags; nan if none
    fb_edges: tuple           # every fb edge in the window
    up: float                 # time UP was high in the window
    dn: float                 # time DN was high in the window
    vctrl: float              # at the window's end (the reference's falling edge)
    updn: bool                # UP or DN high at the window's end, as the lock detector samples it
    cycles: float             # oscillator cycles in the window
    charge: float             # net charge into vcp in the window (pump, bleed and leakage), C


class _Modes:
    """The filter's state equation in its eigenbasis, for one setting of the force switch."""

    def __init__(self, loop_filter: Filter, r_force):
        a, self.b, self.c = loop_filter.state_space(r_force)
        rates, self.vectors = np.linalg.eig(a)
        if np.max(np.abs(rates.imag)) > 1e-6 * np.max(np.abs(rates)):
            raise ValueError("filter network with complex modes")
        self.rates = rates.real
        self.vectors = self.vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.output = self.vectors[2]          # vctrl from the modal state
        # The network without force has no DC path, so one rate is an integrator's zero. It is set to
        # exactly zero and its mode integrates the drive.
        self.integrator = np.abs(self.rates) < 1e-9 * np.max(np.abs(self.rates))
        self.rates[self.integrator] = 0.0
        self.safe_rates = np.where(self.integrator, 1.0, self.rates)

    def drive(self, current, vmid):
        return self.inverse @ (self.b * current + self.c * vmid)

    def at(self, modal, drive, times):
        """Modal state after each time in `times` (array) from `modal` with a constant drive."""
        times = np.asarray(times, float)[..., None]
        exponent = self.rates * times
        integral = np.where(self.integrator, times, np.expm1(exponent) / self.safe_rates)
        return np.exp(exponent) * modal + integral * drive


class Loop:
    """PFD, pump, filter, oscillator and divider as one discrete-time loop.

    loop_filter: the Filter (C3 with the varactor load in c_var).
    f_ref: reference frequency, Hz.
    reset_delay: the PFD's reset delay, s; both pulses stay high this long after the later edge.
    bleed_ratio: bleed as a share of I_cp when step() is not given i_bleed.
    r_force: resistance of the force switch and the vmid divider, ohms.
    vmid: the voltage that force ties vcp to, V.
    leakage: current drawn out of vcp at all times (pump off too), A.
    vctrl: the starting voltage of every filter node, or state=(v_zero, v_cp, v_ctrl) in its place.
    fb_first: the first fb edge, relative to reference edge 0, s (default: the bleed's lag); None leaves the
        divider parked until release().
    """

    def __init__(self, loop_filter: Filter, *, f_ref=100e6, reset_delay=150e-12, bleed_ratio=0.12,
                 r_force=17e3, vmid=0.85, leakage=0.0, vctrl=0.85, state=None, fb_first="lag"):
        self.filter = loop_filter
        self.period = 1 / f_ref
        self.reset_delay = float(reset_delay)
        self.bleed_ratio = float(bleed_ratio)
        self.r_force = float(r_force)
        self.vmid = float(vmid)
        self.leakage = float(leakage)
        self._modes = {False: _Modes(loop_filter, None), True: _Modes(loop_filter, r_force)}
        x = np.full(3, float(vctrl)) if state is None else np.asarray(state, float).copy()
        if x.shape != (3,) or not np.all(np.isfinite(x)):
            raise ValueError(f"filter state {state}")
        self._x = x
        self.index = 0
        self._shift = 0.0
        self.time = -0.5 * self.period
        self._up = self._dn = False
        self._reset_at = None
        self._running = False
        self._cycles = 0.0
        self._n_current = 0.0
        self._release = None
        if fb_first == "lag":
            fb_first = self.bleed_ratio * self.period
        if fb_first is not None:
            self.release(fb_first)

    # ------------------------------------------------------------ state

    @property
    def state(self):
        """(v_zero, v_cp, v_ctrl) now."""
        return self._x.copy()

    @property
    def vctrl(self):
        return float(self._x[2])

    def reference_edge(self, index=None):
        """Absolute time of reference edge `index` (default: the next window's)."""
        return (self.index if index is None else index) * self.period + self._shift

    def shift_reference(self, delay):
        """Move every later reference edge by `delay` seconds (a reference phase step; positive = later)."""
        self._shift += float(delay)

    def park(self):
        """Stop the divider: no fb edge until release()."""
        self._running = False
        self._release = None

    def release(self, delay):
        """Restart the divider so that its next fb edge falls `delay` seconds after the next window's
        reference edge (−T/2 < delay < T/2). The edge is placed exactly for the inputs of that step."""
        if not (-0.5 * self.period < delay < 0.5 * self.period):
            raise ValueError(f"release delay {delay} outside half a reference period")
        self._running = False
        self._release = float(delay)

    # ------------------------------------------------------------ one period

    def step(self, *, tuning, n_inst, i_cp, enable=True, force=False, band=None, i_dn=None, i_bleed=None,
             vmid=None):
        """Advance one reference period and return a Step.

        tuning: a model.vco.Tuning (with band) or a callable f(vctrl) -> Hz that takes a NumPy array.
        n_inst: oscillator cycles of each fb period that starts in this window, an int or a callable called
            once at each fb edge for the next period's count.
        i_cp: UP current, A; i_dn defaults to i_cp and i_bleed to bleed_ratio·i_cp.
        enable: PFD and pump on (off holds the PFD in reset and cuts the pump and its bleed).
        force: vcp tied to vmid through r_force; vmid, when given, replaces the loop's own vmid from now on.
        """
        oscillator = self._oscillator(tuning, band)
        if vmid is not None:
            self.vmid = float(vmid)
        inputs = dict(up=float(i_cp), dn=float(i_cp if i_dn is None else i_dn),
                      bleed=float(self.bleed_ratio * i_cp if i_bleed is None else i_bleed),
                      enable=bool(enable), force=bool(force), oscillator=oscillator, n_inst=n_inst)
        if not enable:
            self._up = self._dn = False
            self._reset_at = None
        reference = self.reference_edge()
        end = reference + 0.5 * self.period
        if not self.time < reference:
            raise ValueError("reference edge before the window's start")

        if self._release is not None:
            target = reference + self._release
            trial = copy.copy(self)
            trial._x = self._x.copy()
            trial._running = False
            record = trial._run(target, reference, inputs)
            self._running, self._cycles, self._n_current = True, 0.0, record["cycles"]
            self._release = None

        record = self._run(end, reference, inputs)
        self.index += 1
        edges = tuple(t - reference for t in record["edges"])
        nearest = min(edges, key=abs) if edges else float("nan")
        return Step(index=self.index - 1, fb=nearest, fb_edges=edges, up=record["up"], dn=record["dn"],
                    vctrl=self.vctrl, updn=self._up or self._dn, cycles=record["cycles"],
                    charge=record["charge"])

    # ------------------------------------------------------------ events

    @staticmethod
    def _oscillator(tuning, band):
        if hasattr(tuning, "frequency"):
            if band is None:
                raise ValueError("a Tuning needs its band")
            return tuning.curve(band)
        if not callable(tuning):
            raise TypeError("tuning must be a Tuning or a callable f(vctrl)")
        return tuning

    def _current(self, inputs):
        if not inputs["enable"]:
            return -self.leakage
        return (inputs["up"] * self._up - inputs["dn"] * self._dn - inputs["bleed"]) - self.leakage

    def _run(self, until, reference, inputs):
        """Advance to `until`, handling the reference edge, resets and fb edges on the way."""
        record = dict(edges=[], up=0.0, dn=0.0, cycles=0.0, charge=0.0)
        pending = self.time < reference - TIME_TOLERANCE
        while self.time < until - TIME_TOLERANCE:
            events = [until]
            if pending:
                events.append(reference)
            if self._reset_at is not None:
                events.append(max(self._reset_at, self.time))
            hit = self._advance(min(events), inputs, record)
            if hit:
                self._feedback_edge(inputs, record)
            if self._reset_at is not None and self.time >= self._reset_at - TIME_TOLERANCE:
                self._up = self._dn = False
                self._reset_at = None
            if pending and self.time >= reference - TIME_TOLERANCE:
                pending = False
                if inputs["enable"]:
                    self._reference_edge()
        return record

    def _reference_edge(self):
        if self._reset_at is None:
            self._up = True
            if self._dn:
                self._reset_at = self.time + self.reset_delay

    def _feedback_edge(self, inputs, record):
        record["edges"].append(self.time)
        count = inputs["n_inst"]
        self._n_current = float(count() if callable(count) else count)
        self._cycles = 0.0
        if inputs["enable"] and self._reset_at is None:
            self._dn = True
            if self._up:
                self._reset_at = self.time + self.reset_delay

    def _advance(self, target, inputs, record):
        """Move to `target` with the present current; stop at an fb edge on the way. Returns True at an edge."""
        duration = target - self.time
        modes = self._modes[inputs["force"]]
        current = self._current(inputs)
        modal = modes.inverse @ self._x
        drive = modes.drive(current, self.vmid)
        oscillator = inputs["oscillator"]

        def counted(span):
            times = span * NODES
            vctrl = modes.at(modal, drive, times) @ modes.output
            frequency = np.maximum(oscillator(vctrl), 0.0)
            return span * float(np.sum(WEIGHTS * frequency))

        gained = counted(duration)
        need = self._n_current - self._cycles
        hit = self._running and gained >= need
        if hit:
            duration = self._edge_time(counted, modes, modal, drive, oscillator, need, duration)
            gained = need
        self._x = modes.vectors @ modes.at(modal, drive, duration)
        self.time += duration
        if self._running:
            self._cycles += gained
        record["cycles"] += gained
        record["up"] += duration * self._up
        record["dn"] += duration * self._dn
        record["charge"] += duration * current
        return hit

    @staticmethod
    def _edge_time(counted, modes, modal, drive, oscillator, need, limit):
        """Time within (0, limit] at which `need` cycles have been counted: Newton, kept inside a bracket."""
        if need <= 0:
            return 0.0
        low, high = 0.0, limit
        span = limit * need / max(counted(limit), 1e-300)
        for _ in range(NEWTON_STEPS):
            error = counted(span) - need
            if error > 0:
                high = min(high, span)
            else:
                low = max(low, span)
            vctrl = modes.at(modal, drive, span) @ modes.output
            slope = float(np.asarray(oscillator(np.array([vctrl])), float).reshape(-1)[0])
            following = span - error / slope if slope > 0 else 0.5 * (low + high)
            if not low < following < high:
                following = 0.5 * (low + high)
            if abs(following - span) < TIME_TOLERANCE:
                return following
            span = following
        return span
