"""The loop's response to a start off lock: vctrl off its lock voltage and fb off its locked place."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .mash import SEED, Mash111
from .network import Filter
from .timedomain import Loop


@dataclass(frozen=True)
class PhaseStep:
    """Per reference period k: the reference edge (s), fb − ref (s), the corrected error (s), vctrl at the
    window's end (V) and the count of the fb period that starts in that period."""

    reference: np.ndarray
    raw: np.ndarray
    error: np.ndarray
    vctrl: np.ndarray
    counts: np.ndarray
    lag: float                 # fb − ref the loop settles to, s
    vctrl_lock: float


def lock_lag(f_ref, reset_delay, i_up, i_dn, i_bleed):
    """fb − ref in lock. UP returns the bleed's charge, I_up·t_up − I_dn·t_dn = I_bleed·T, with t_dn the reset
    delay and t_up = lag + t_dn."""
    return (i_bleed / f_ref + i_dn * reset_delay) / i_up - reset_delay


def phase_step_response(loop_filter: Filter, tuning, i_cp, *, vctrl_lock=None, vctrl_offset=0.030,
                        phase_step=1e-9, periods=300, n_int=1, frac_code=367002, f_ref=100e6,
                        reset_delay=150e-12, bleed_ratio=0.12, i_dn=None, i_bleed=None, leakage=0.0,
                        counts=None, dither=True, seed=SEED) -> PhaseStep:
    """Corrected phase error at each reference period after a start off lock.

    The run starts with every filter node at vctrl_lock + vctrl_offset and the first fb edge phase_step ahead
    of its locked place (fb − ref = lag − phase_step), as the closed-loop bench starts its settling run.

    tuning: callable f(vctrl) in Hz of the band in use (Tuning.curve(band) for a measured tuning).
    vctrl_lock: where f = N·f_ref (found from tuning when None).
    counts: the N_inst of each fb period in order (a logged modulator pattern); without it the bit-true MASH
        runs from reset with n_int, frac_code, dither and seed, as the RTL does.
    The corrected error is e_k = t_fb,k − t_ref,k − T_vco·Σ_{j<k}(N_j − N), T_vco = 1/(N·f_ref), with the
    sum starting at the first edge, so e_0 is the first edge's own offset.
    """
    ratio = 25 + n_int + frac_code / 2 ** 20
    carrier = ratio * f_ref
    i_dn = i_cp if i_dn is None else i_dn
    i_bleed = bleed_ratio * i_cp if i_bleed is None else i_bleed
    lag = lock_lag(f_ref, reset_delay, i_cp, i_dn, i_bleed)
    if vctrl_lock is None:
        vctrl_lock = brentq(lambda v: float(np.asarray(tuning(np.array([v]))).reshape(-1)[0]) - carrier, -1.0, 3.0)

    if counts is None:
        mash = Mash111(frac_code, n_int=n_int, dither=dither, seed=seed)

        def source():
            while True:
                count = mash.ratio
                mash.clock()
                yield count
        pattern = source()
    else:
        pattern = iter(list(counts))
    used = []

    def next_count():
        try:
            count = next(pattern)
        except StopIteration:
            raise ValueError("the count pattern ran out before the run's end") from None
        used.append(count)
        return count

    loop = Loop(loop_filter, f_ref=f_ref, reset_delay=reset_delay, bleed_ratio=bleed_ratio, leakage=leakage,
                vctrl=vctrl_lock + vctrl_offset, fb_first=lag - phase_step)
    raw, vctrl, reference = [], [], []
    for _ in range(periods):
        reference.append(loop.reference_edge())
        step = loop.step(tuning=tuning, n_inst=next_count, i_cp=i_cp, i_dn=i_dn, i_bleed=i_bleed)
        if len(step.fb_edges) != 1:
            raise ValueError(f"period {step.index}: {len(step.fb_edges)} fb edges (a slipped cycle)")
        raw.append(step.fb)
        vctrl.append(step.vctrl)
    raw = np.array(raw)
    used = np.array(used[:periods], float)
    drift = np.concatenate(([0.0], np.cumsum(used[:-1] - ratio))) / carrier
    return PhaseStep(reference=np.array(reference), raw=raw, error=raw - drift, vctrl=np.array(vctrl),
                     counts=used.astype(int), lag=lag, vctrl_lock=float(vctrl_lock))
