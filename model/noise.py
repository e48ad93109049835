"""Phase noise by source at the oscillator, through each source's transfer, and the jitter it integrates to.

Every spectrum here is one-sided: S_φ in rad²/Hz at the oscillator (L = S_φ/2), currents in A²/Hz and
voltages in V²/Hz. ngspice has no periodic noise analysis and its devices are silent in transient, so these
are estimates from simulated sensitivities and device noise.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy import signal

from .loop import LockPoint
from .mash import Mash111
from .timedomain import Loop

BOLTZMANN = 1.380649e-23
JITTER_BAND = (10e3, 50e6)

# reference source as the architecture's budget states it: −140 dBc/Hz at 10 kHz falling to a −155 dBc/Hz
# floor; the slope between them is taken as 20 dB a decade
REFERENCE_DBC_10K = -140.0
REFERENCE_FLOOR_DBC = -155.0
# supply noise on vdd, white, as the datasheet states it
SUPPLY_NOISE = 100e-9


def dbc(s_phi):
    """L(f) in dBc/Hz from a one-sided S_φ."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def integrated_jitter(f, s_phi, carrier, band=JITTER_BAND):
    """RMS jitter in seconds: sqrt(∫ S_φ df) over `band` divided by 2π·carrier.

    S_φ is interpolated in log-log between its points, so a power law integrates exactly."""
    f, s_phi = np.asarray(f, float), np.asarray(s_phi, float)
    if f.ndim != 1 or f.shape != s_phi.shape or len(f) < 2:
        raise ValueError("frequency and spectrum must be one-dimensional and of one length")
    if np.any(np.diff(f) <= 0) or np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise ValueError("frequencies must rise and the spectrum be finite and non-negative")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"spectrum covers {f[0]:.4g} to {f[-1]:.4g} Hz, not {low:.4g} to {high:.4g}")
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    positive = np.maximum(s_phi, 1e-300)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(positive)))
    values[np.interp(np.log(grid), np.log(f), s_phi) <= 0] = 0.0
    # exact integral of the power law between each pair of grid points
    slope = np.diff(np.log(values + 1e-300)) / np.diff(np.log(grid))
    left, right = grid[:-1], grid[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        piece = np.where(np.abs(slope + 1) < 1e-9, values[:-1] * left * np.log(right / left),
                         values[:-1] * left / (slope + 1) * ((right / left) ** (slope + 1) - 1))
    piece = np.where(values[:-1] * values[1:] > 0, piece, 0.5 * (values[:-1] + values[1:]) * (right - left))
    return float(np.sqrt(np.sum(piece)) / (2 * np.pi * carrier))


def reference_psd(f):
    """S_φ of the 100 MHz reference source."""
    f = np.asarray(f, float)
    level = 10 ** (REFERENCE_DBC_10K / 10) * (10e3 / f) ** 2 + 10 ** (REFERENCE_FLOOR_DBC / 10)
    return 2 * level


def quantisation_psd(f, n, f_ref=100e6):
    """The MASH 1-1-1's phase noise at the divider, referred to the reference input (rad²/Hz), for a white
    last-stage error of variance 1/12: (2π/N)² · 2/(12 f_ref) · (2 sin πf/f_ref)⁴."""
    f = np.asarray(f, float)
    return (2 * np.pi / n) ** 2 * 2 / (12 * f_ref) * (2 * np.sin(np.pi * f / f_ref)) ** 4


def dither_walk_psd(f, n, f_ref=100e6, bits=20):
    """The unshaped LSB dither's random walk, referred to the reference input (rad²/Hz).

    The dither bit reaches the modulus unshaped, a white sequence of variance 1/4 LSB² each reference period,
    and the divider's phase is its running sum: (2π/N)² · 2 σ² / (f_ref (2 sin πf/f_ref)²) with σ² = 2^-2bits / 4.
    This is the modulator's spectrum below what a finite run resolves."""
    f = np.asarray(f, float)
    variance = 2.0 ** (-2 * bits) / 4
    return (2 * np.pi / n) ** 2 * 2 * variance / (f_ref * (2 * np.sin(np.pi * f / f_ref)) ** 2)


def modulator_closed_form(f, n, f_ref=100e6, bits=20):
    """The MASH 1-1-1 with LSB dither, referred to the reference input: the dither's walk and the shaped
    quantisation, without the pump's folding."""
    return dither_walk_psd(f, n, f_ref, bits) + quantisation_psd(f, n, f_ref)


def edge_timing_psd(f, white, flicker, window, current, rate):
    """One-sided PSD (s²/Hz) of the times of a sequence of edges, from one switching node's noise.

    The node is held at its crossing: white (A²/Hz) and flicker(f) (A²/Hz, the excess at low frequency) are the
    noise current into the hold, current the device current that charges the node there. Charge gathered over the
    window before the crossing (the swing to the crossing over the slope) moves the crossing by Q/current. The
    white part is sampled once an edge, so it folds flat over 0 to rate/2; the slow part passes as it is."""
    if not (window > 0 and current > 0 and rate > 0) or white < 0:
        raise ValueError(f"edge noise: window {window}, current {current}, rate {rate}, white {white}")
    f = np.asarray(f, float)
    slow = np.asarray(flicker, float) * window ** 2 / current ** 2
    return np.where(f < rate / 2, white * window / (rate * current ** 2) + slow, 0.0)


# ---------------------------------------------------------------- transfers to the output

def through_reference(point: LockPoint, f, s_ref):
    """Reference phase to the oscillator: N²|H|²."""
    return s_ref * point.n ** 2 * np.abs(point.closed_loop(f)) ** 2


def through_pump(point: LockPoint, f, s_current):
    """Current noise at vcp to the oscillator: (2πN/I_cp)²|H|²."""
    return s_current * (2 * np.pi * point.n / point.i_cp) ** 2 * np.abs(point.closed_loop(f)) ** 2


def through_control(point: LockPoint, f, s_voltage, gain=None):
    """Voltage noise that moves the frequency by `gain` Hz/V (K_vco by default): (gain/f)²|1/(1+G)|²."""
    gain = point.k_vco if gain is None else gain
    return s_voltage * (gain / np.asarray(f, float)) ** 2 * np.abs(point.error(f)) ** 2


def through_oscillator(point: LockPoint, f, s_free):
    """The free-running oscillator's own phase noise: |1/(1+G)|²."""
    return s_free * np.abs(point.error(f)) ** 2


# ---------------------------------------------------------------- oscillator from its impulse sensitivity

@dataclass
class Sensitivity:
    """Impulse sensitivity of the tank to a differential charge kick, and the noise at the same phases.

    phase: K phases over one cycle (rad), measured from the rising zero crossing of v(p) − v(n).
    radians_per_coulomb: the phase shift a differential charge kick gives at each phase (h = Γ/q_max).
    white: short-circuit differential noise current at each phase, at the carrier, A²/Hz.
    flicker_f, flicker: the low-frequency excess over the white level, flicker[i, j] at phase i and
        frequency flicker_f[j], A²/Hz.
    """

    phase: np.ndarray
    radians_per_coulomb: np.ndarray
    white: np.ndarray
    flicker_f: np.ndarray
    flicker: np.ndarray

    def free_running(self, f):
        """S_φ of the free-running oscillator: (mean(h² S_white) + mean(h √S_flicker)²) / (2πf)².

        The white part folds from around every harmonic, so it adds in power over the cycle; the
        flicker part reaches the phase only through h's mean, and is taken as one coherent source."""
        f = np.asarray(f, float)
        h = np.asarray(self.radians_per_coulomb, float)
        white = np.mean(h ** 2 * np.asarray(self.white, float))
        flicker = np.array([np.exp(np.interp(np.log(f), np.log(self.flicker_f), np.log(np.maximum(row, 1e-300))))
                            for row in np.asarray(self.flicker, float)])
        coherent = np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
        return (white + coherent) / (2 * np.pi * f) ** 2

    def rms(self):
        return float(np.sqrt(np.mean(np.asarray(self.radians_per_coulomb) ** 2)))

    def dc(self):
        return float(np.mean(self.radians_per_coulomb))


# ---------------------------------------------------------------- pump noise over a reference cycle

def pump_psd(f, idle, up, both, up_fraction, dn_fraction, white_above=50e6):
    """Time-averaged current noise at vcp over the cycle.

    idle, up, both: noise spectra at vcp (A²/Hz at the frequencies f) with neither, UP, and UP and DN steered to
    the output; the bleed runs in all three. A source steered out for a fraction d of the cycle adds d of its
    white noise and d² of its slow (flicker) noise. The white level of each is its value above white_above."""
    f = np.asarray(f, float)
    high = f >= white_above
    if not high.any():
        raise ValueError("pump noise needs points above the white corner")

    def split(spectrum):
        spectrum = np.asarray(spectrum, float)
        white = float(np.median(spectrum[high]))
        return white, np.maximum(spectrum - white, 0.0)

    idle_white, idle_slow = split(idle)
    up_white, up_slow = split(np.maximum(np.asarray(up) - np.asarray(idle), 0.0))
    dn_white, dn_slow = split(np.maximum(np.asarray(both) - np.asarray(up), 0.0))
    return (idle_white + idle_slow + up_fraction * up_white + up_fraction ** 2 * up_slow
            + dn_fraction * dn_white + dn_fraction ** 2 * dn_slow)


# ---------------------------------------------------------------- modulator, bit-true through the pump

def modulator_noise(loop_filter, tuning, i_cp, n_int, frac_code, *, f_ref=100e6, reset_delay=150e-12,
                    bleed_ratio=0.12, mismatch=0.0, vctrl=None, periods=8192, settle=600, segment=2048,
                    dither=True, seed=None):
    """Oscillator phase noise from the modulator's quantisation, bit-true MASH through the time-domain loop.

    n_int: the modulator's n_int bit (N = 25 + n_int + frac_code/2^20).
    tuning: callable f(vctrl) in Hz for the band; the loop starts at vctrl (default: where f = N·f_ref).
    mismatch: I_dn/I_up − 1. Returns (f, S_φ, error) with the corrected fb timing error e_k in seconds,
    e_k = t_fb − t_ref − T_vco·Σ(N_j − N), whose PSD times (2π f_vco)² is S_φ.
    """
    ratio = 25 + n_int + frac_code / 2 ** 20
    carrier = ratio * f_ref
    mash = Mash111(frac_code, n_int=n_int, dither=dither,
                   **({} if seed is None else {"seed": seed}))
    # Past the reset's three zero outputs, which would shift the divider's mean phase by a cycle and leave
    # the loop a slow transient to settle
    for _ in range(64):
        mash.clock()
    counts = []

    def next_count():
        count = mash.ratio
        mash.clock()
        counts.append(count)
        return count

    if vctrl is None:
        from scipy.optimize import brentq
        vctrl = brentq(lambda v: tuning(np.array([v]))[0] - carrier, -1.0, 3.0)
    loop = Loop(loop_filter, f_ref=f_ref, reset_delay=reset_delay, bleed_ratio=bleed_ratio, vctrl=vctrl)
    raw = []
    for _ in range(settle + periods):
        step = loop.step(tuning=tuning, n_inst=next_count, i_cp=i_cp, i_dn=i_cp * (1 + mismatch))
        if len(step.fb_edges) != 1:
            raise RuntimeError(f"period {step.index}: {len(step.fb_edges)} fb edges, the loop is not in lock")
        raw.append(step.fb)
    # count k runs from edge k to edge k + 1, so edge k carries the sum of the counts before it
    raw = np.array(raw)
    counts = np.array(counts[:len(raw)], float)
    pattern = np.concatenate(([0.0], np.cumsum(counts[:-1] - ratio))) / carrier
    error = (raw - pattern)[settle:]
    f, density = signal.welch(error, fs=f_ref, nperseg=min(segment, len(error)), detrend="linear")
    return f[1:], density[1:] * (2 * np.pi * carrier) ** 2, error
