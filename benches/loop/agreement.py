#!/usr/bin/env python3
"""Agreement of the model's phase-step response with the settling run's."""
from __future__ import annotations

import numpy as np

from measure import MeasureError

SETTLED_PERIODS = 50


def step_error_pct(transistor, model, settled=SETTLED_PERIODS):
    """Normalised rms difference of two corrected-error responses, in percent.

    Each response is taken about its own settled value (its mean over the last `settled` periods), so the
    arbitrary reference of the corrected error drops out, and the rms of the difference is divided by the
    rms of the transistor run's response, period by period from the first corrected edge:

        100 · sqrt(Σ (d_t − d_m)²) / sqrt(Σ d_t²),  d = e − mean(e over the last `settled` periods)
    """
    transistor = np.asarray(transistor, dtype=np.float64)
    model = np.asarray(model, dtype=np.float64)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise MeasureError(f"responses of {transistor.shape} and {model.shape} periods cannot be compared")
    if len(transistor) < 2 * settled:
        raise MeasureError(f"{len(transistor)} periods: too short to compare a step response")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise MeasureError("a response holds a non-finite value")
    measured = transistor - np.mean(transistor[-settled:])
    predicted = model - np.mean(model[-settled:])
    size = np.sqrt(np.sum(measured**2))
    if not size > 0:
        raise MeasureError("the transistor run shows no step response")
    return float(100 * np.sqrt(np.sum((measured - predicted) ** 2)) / size)


def record(time, transistor, model, table, picture):
    """The two responses about their settled values, as a table and a plot."""
    transistor = np.asarray(transistor, float) - np.mean(transistor[-SETTLED_PERIODS:])
    model = np.asarray(model, float) - np.mean(model[-SETTLED_PERIODS:])
    np.savetxt(table, np.column_stack((time, transistor, model)), fmt="%.6e",
               header="reference_edge_s settling_run_error_s model_error_s")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 3.5), dpi=100)
    axes.plot(np.asarray(time) * 1e6, transistor * 1e12, ".-", markersize=2, linewidth=0.8,
              label="settling run (transistor PFD, pump, filter)")
    axes.plot(np.asarray(time) * 1e6, model * 1e12, linewidth=1.2, label="phase-domain model")
    axes.set_xlabel("time (µs)")
    axes.set_ylabel("corrected error − settled (ps)")
    axes.set_title(f"step response, {step_error_pct(transistor, model):.1f}% apart", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    plt.close(figure)
