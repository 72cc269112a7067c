"""Fits that turn transistor figures into the parameters of model/ossel_mixer.va, and its card.

The model's conversion loss at fit frequency f_i is CL_i(VB) = a0_i + a1_i*u + ... + a4_i*u^4 with
u = VB - vc (VB held to the fitted axis), linear in frequency between the five fit frequencies and
held outside them. The bench fits the quartic through five points of the bias axis
(fit_quartic); a quadratic (fit_quadratic, a3 = a4 = 0) is what the plan first named, and its
residuals are printed for the record. Its RF
pin voltage is compressed by a cubic: x = V(rf) - c3*V(rf)^3, so the fundamental of an RF pin
amplitude A becomes A*(1 - 0.75*c3*A^2) and the loss rises by -20*log10(1 - 0.75*c3*A^2).
"""

from __future__ import annotations

import math
from typing import Dict, Mapping, Optional, Sequence, Tuple

import numpy as np
from scipy.optimize import least_squares

__all__ = [
    "FIT_FREQUENCIES",
    "VLO_4DBM",
    "fit_quadratic",
    "fit_quartic",
    "quartic_minimum",
    "fit_cubic",
    "p1db_dbm",
    "analytic_p1db_dbm",
    "model_card",
    "interpolate",
]

# the fit frequencies f1..f5 of the Verilog-A model, Hz
FIT_FREQUENCIES = (6e9, 12e9, 18e9, 24e9, 30e9)

# LO pin amplitude at 4 dBm available from 50 ohm into the model's 50 ohm, V
VLO_4DBM = math.sqrt(2.0 * 50.0 * 10.0 ** 0.4 * 1e-3)

# a compression point counts towards the cubic fit only above this, dB (the tone measurement
# resolves about 0.01 dB, so smaller rises say nothing about c3)
_MIN_COMPRESSION_DB = 0.1

Coefficients = Mapping[float, Tuple[float, ...]]


def _vector(values, what: str) -> np.ndarray:
    try:
        v = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} must be real numbers, not {values!r}") from None
    if v.ndim != 1:
        raise ValueError(f"{what} must be a 1-D sequence (got shape {v.shape})")
    if not np.all(np.isfinite(v)):
        raise ValueError(f"{what} holds NaN or infinite values: {v.tolist()}")
    return v


def _positive(value, what: str) -> float:
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{what} must be positive and finite, not {value!r}")
    return value


def _sweep(pin_dbm, cl_db) -> Tuple[np.ndarray, np.ndarray]:
    """A power sweep: equal lengths, at least 2 points, finite, strictly rising in power."""
    p = _vector(pin_dbm, "input powers")
    cl = _vector(cl_db, "conversion losses")
    if p.size != cl.size:
        raise ValueError(f"{p.size} input powers but {cl.size} conversion losses")
    if p.size < 2:
        raise ValueError(f"a power sweep needs at least 2 points, got {p.size}")
    step = np.diff(p)
    if np.any(step <= 0):
        k = int(np.nonzero(step <= 0)[0][0])
        raise ValueError(
            f"input powers must rise strictly (sorted, no repeats): {p[k]:g} dBm is followed by "
            f"{p[k + 1]:g} dBm"
        )
    return p, cl


def fit_quadratic(vb, cl_db, vc) -> Tuple[float, float, float, np.ndarray]:
    """(a0, a1, a2, residuals): least squares of CL (dB) = a0 + a1*u + a2*u^2, u = vb - vc.

    residuals are the measured less the fitted losses, dB, one for each point.
    """
    v = _vector(vb, "bias voltages")
    cl = _vector(cl_db, "conversion losses")
    vc = float(vc)
    if not math.isfinite(vc):
        raise ValueError(f"the centre vc must be finite, not {vc!r}")
    if v.size != cl.size:
        raise ValueError(f"{v.size} bias voltages but {cl.size} conversion losses")
    distinct = np.unique(v)
    if distinct.size != v.size:
        raise ValueError(f"bias voltages repeat: {v.tolist()}; each point needs its own bias")
    if v.size < 3:
        raise ValueError(f"a quadratic needs at least 3 bias points, got {v.size}")
    u = v - vc
    design = np.column_stack((np.ones_like(u), u, u * u))
    (a0, a1, a2), *_ = np.linalg.lstsq(design, cl, rcond=None)
    residuals = cl - design @ np.array([a0, a1, a2])
    return float(a0), float(a1), float(a2), residuals


def fit_quartic(vb, cl_db, vc) -> Tuple[float, float, float, float, float]:
    """(a0, a1, a2, a3, a4): the quartic in u = vb - vc through five points of the bias axis.

    Five points fix it exactly, so it has no residual at them; the model bench judges it at a bias
    between the points against a fresh transistor run.
    """
    v = _vector(vb, "bias voltages")
    cl = _vector(cl_db, "conversion losses")
    vc = float(vc)
    if not math.isfinite(vc):
        raise ValueError(f"the centre vc must be finite, not {vc!r}")
    if v.size != 5 or cl.size != 5:
        raise ValueError(f"a quartic through the axis needs exactly 5 points, got {v.size} biases and {cl.size} losses")
    if np.unique(v).size != 5:
        raise ValueError(f"bias voltages repeat: {v.tolist()}; each point needs its own bias")
    u = v - vc
    design = np.vander(u, 5, increasing=True)
    return tuple(float(a) for a in np.linalg.solve(design, cl))


def quartic_minimum(coefficients, vc, lo, hi, step=1e-4) -> Tuple[float, float]:
    """(vb, cl): the least loss of a quartic in u = vb - vc on [lo, hi], on a grid of ``step`` volts."""
    a = _vector(coefficients, "coefficients")
    lo, hi = float(lo), float(hi)
    if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi):
        raise ValueError(f"the range must be (low, high) with low < high, not ({lo!r}, {hi!r})")
    v = np.linspace(lo, hi, int(math.ceil((hi - lo) / _positive(step, "step"))) + 1)
    cl = np.polyval(a[::-1], v - float(vc))
    k = int(np.argmin(cl))
    return float(v[k]), float(cl[k])


def _compression_db(c3: float, a2_pin: np.ndarray) -> np.ndarray:
    return -20.0 * np.log10(1.0 - 0.75 * c3 * a2_pin)


def fit_cubic(pin_dbm, cl_db, r0: float = 50.0, max_compression_db: float = 3.0) -> float:
    """c3 (1/V^2) fitted to a sweep of RF available power (dBm) and conversion loss (dB).

    The small-signal loss is the loss at the lowest power. A matched RF pin of resistance r0
    sees the amplitude A = sqrt(2*r0*P) for an available power P, and the model compresses by
    dCL = -20*log10(1 - 0.75*c3*A^2). c3 is the least-squares fit of the model's rise over the
    lowest power, in dB, to the measured rise, on the points that have risen by at most
    max_compression_db.
    """
    p, cl = _sweep(pin_dbm, cl_db)
    r0 = _positive(r0, "r0")
    max_compression_db = _positive(max_compression_db, "max_compression_db")
    rise = cl - cl[0]
    used = rise <= max_compression_db
    compressed = int(np.count_nonzero(used & (rise > _MIN_COMPRESSION_DB)))
    if compressed < 2:
        raise ValueError(
            f"the sweep compresses by more than {_MIN_COMPRESSION_DB} dB (and at most "
            f"{max_compression_db} dB) at {compressed} point(s), need at least 2 to fit c3; "
            f"loss rises above the lowest power: {np.round(rise, 3).tolist()} dB"
        )
    a2_pin = 2.0 * r0 * 1e-3 * 10.0 ** (p[used] / 10.0)
    rise = rise[used]
    # the measured rise is referred to the lowest power, so the model's is too
    a2_lowest = 2.0 * r0 * 1e-3 * 10.0 ** (p[0] / 10.0)
    # the model's dB rise is finite only while 0.75*c3*A^2 < 1 at every point used
    c3_limit = 1.0 / (0.75 * float(a2_pin.max()))
    # start from the fit that is linear in c3: 1 - 10^(-dCL/20) = 0.75*c3*A^2
    y = 1.0 - 10.0 ** (-rise / 20.0)
    start = float(np.dot(y, a2_pin) / (0.75 * np.dot(a2_pin, a2_pin)))
    if start <= 0:
        raise ValueError(
            "the sweep expands rather than compresses (the loss falls with power on balance), "
            "so no c3 >= 0 fits it"
        )
    top = c3_limit * (1.0 - 1e-9)
    start = min(start, top * (1.0 - 1e-6))
    fit = least_squares(
        lambda c: _compression_db(c[0], a2_pin) - _compression_db(c[0], a2_lowest) - rise,
        x0=[start],
        bounds=([0.0], [top]),
        xtol=1e-14,
        ftol=1e-14,
        gtol=1e-14,
    )
    c3 = float(fit.x[0])
    if not fit.success or not (c3 > 0):
        raise ValueError(f"the fit of c3 found no compression (c3 = {c3:g}, {fit.message})")
    return c3


def p1db_dbm(pin_dbm, cl_db) -> Optional[float]:
    """Input power (dBm) where the loss first rises 1 dB above its value at the lowest power.

    Linear between the two sweep points that straddle it; None if the sweep never gets there.
    """
    p, cl = _sweep(pin_dbm, cl_db)
    rise = cl - cl[0]
    above = np.nonzero(rise >= 1.0)[0]
    if above.size == 0:
        return None
    k = int(above[0])
    # k >= 1, since the rise at the lowest power is 0
    w = (1.0 - rise[k - 1]) / (rise[k] - rise[k - 1])
    return float(p[k - 1] + w * (p[k] - p[k - 1]))


def analytic_p1db_dbm(c3: float, r0: float = 50.0) -> Optional[float]:
    """The model's input P1dB (dBm available): 1 - 0.75*c3*A1^2 = 10^(-1/20), P = A1^2/(2*r0)."""
    c3 = float(c3)
    if not math.isfinite(c3):
        raise ValueError(f"c3 must be finite, not {c3!r}")
    r0 = _positive(r0, "r0")
    if c3 <= 0:
        return None
    a1_squared = (1.0 - 10.0 ** (-1.0 / 20.0)) / (0.75 * c3)
    return 10.0 * math.log10(1000.0 * a1_squared / (2.0 * r0))


def _rows(coefficients: Coefficients) -> np.ndarray:
    """The coefficients as a 5 x 3 (quadratic) or 5 x 5 (quartic) array in the order of FIT_FREQUENCIES."""
    if not isinstance(coefficients, Mapping):
        raise ValueError(f"coefficients must be a dict {{frequency_hz: (a0, a1, a2)}}, not {coefficients!r}")
    given = {}
    for f, row in coefficients.items():
        given[float(f)] = row
    if sorted(given) != list(FIT_FREQUENCIES) or len(coefficients) != len(FIT_FREQUENCIES):
        raise ValueError(
            f"coefficients must hold exactly the fit frequencies "
            f"{[f'{f / 1e9:g} GHz' for f in FIT_FREQUENCIES]}, got "
            f"{[f'{float(f) / 1e9:g} GHz' for f in coefficients]}"
        )
    rows = []
    for f in FIT_FREQUENCIES:
        row = _vector(given[f], f"coefficients at {f / 1e9:g} GHz")
        if row.size not in (3, 5):
            raise ValueError(f"coefficients at {f / 1e9:g} GHz must be (a0, a1, a2) or (a0, .., a4), got {given[f]!r}")
        rows.append(row)
    if len({row.size for row in rows}) != 1:
        raise ValueError("coefficients must have the same length at every fit frequency")
    return np.array(rows)


def interpolate(coefficients: Coefficients, frf: float) -> Tuple[float, float, float]:
    """The coefficients at frf (as many as given): linear between the fit frequencies, held at the ends, as the model does."""
    rows = _rows(coefficients)
    frf = _positive(frf, "frf")
    f = FIT_FREQUENCIES
    if frf <= f[0]:
        return tuple(float(a) for a in rows[0])
    for i in range(1, len(f)):
        if frf <= f[i]:
            w = (frf - f[i - 1]) / (f[i] - f[i - 1])
            return tuple(float(a) for a in rows[i - 1] + w * (rows[i] - rows[i - 1]))
    return tuple(float(a) for a in rows[-1])


def model_card(
    name: str,
    coefficients: Coefficients,
    vc: float,
    c3: float,
    vlo: float = VLO_4DBM,
    r0: float = 50.0,
    axis: Optional[Tuple[float, float]] = None,
) -> str:
    """The `.model NAME ossel_mixer_model ...` text, one `+` line for each fit frequency."""
    if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
        raise ValueError(f"the model name must be one word, not {name!r}")
    rows = _rows(coefficients)
    vc = float(vc)
    if not math.isfinite(vc):
        raise ValueError(f"vc must be finite, not {vc!r}")
    c3 = float(c3)
    if not (math.isfinite(c3) and c3 >= 0):
        raise ValueError(f"c3 must be finite and >= 0, not {c3!r}")
    vlo = _positive(vlo, "vlo")
    r0 = _positive(r0, "r0")
    lines = [f".model {name} ossel_mixer_model vc={vc:.10g} c3={c3:.10g} vlo={vlo:.10g} r0={r0:.10g}"]
    if axis is not None:
        vmin, vmax = (float(v) for v in axis)
        if not (math.isfinite(vmin) and math.isfinite(vmax) and vmin < vmax):
            raise ValueError(f"the fitted axis must be (low, high) with low < high, not {axis!r}")
        lines.append(f"+ vmin={vmin:.10g} vmax={vmax:.10g}")
    for i, (f, row) in enumerate(zip(FIT_FREQUENCIES, rows), start=1):
        terms = " ".join(f"a{k}_{i}={a:.10g}" for k, a in enumerate(row))
        lines.append(f"+ f{i}={f:.10g} {terms}")
    return "\n".join(lines) + "\n"
