from __future__ import annotations

import math
from typing import Mapping, Optional, Tuple

import numpy as np
from scipy.optimize import brentq, least_squares

from .ports import LO_DBM, PORT_OHMS

__all__ = [
    "FIT_FREQUENCIES",
    "VLO_4DBM",
    "fit_quadratic",
    "fit_quartic",
    "quartic_minimum",
    "rapp_gain",
    "rapp_rise_db",
    "fit_rapp",
    "rapp_p1db_dbm",
    "p1db_straddle",
    "p1db_dbm",
    "model_card",
    "interpolate",
]

# the fit frequencies f1..f5 of the Verilog-A model, Hz
FIT_FREQUENCIES = (6e9, 12e9, 18e9, 24e9, 30e9)

# LO pin amplitude at 4 dBm available from 50 ohm into the model's 50 ohm, V
VLO_4DBM = math.sqrt(2.0 * PORT_OHMS * 10.0 ** (LO_DBM / 10.0) * 1e-3)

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


# quadrature points of one RF period for the limiter's fundamental
_PHASES = 256

# the reader's first crossing: a rise of 1 dB over the reference
_P1DB_RISE = 1.0


def _amplitude(pin_dbm, r0):
    """RF pin amplitude, V, of an available power in dBm from a matched r0 source."""
    return np.sqrt(2.0 * r0 * 1e-3 * 10.0 ** (np.asarray(pin_dbm, dtype=float) / 10.0))


def rapp_gain(amplitude, vsat: float, smoothness: float) -> np.ndarray:
    """Fundamental gain of x = v / (1 + (v/vsat)^(2p))^(1/(2p)) applied to v = A*cos(wt), p = smoothness.

    The limiter acts on the instantaneous pin voltage, as the Verilog-A model does, so its gain is
    the describing function, not the Rapp envelope law itself.
    """
    theta = (np.arange(_PHASES) + 0.5) * (2.0 * math.pi / _PHASES)
    cosine = np.cos(theta)
    amplitude = np.atleast_1d(np.asarray(amplitude, dtype=float))
    v = amplitude[:, None] * cosine[None, :]
    x = v / (1.0 + (v * v / vsat ** 2) ** smoothness) ** (0.5 / smoothness)
    return 2.0 * np.mean(x * cosine[None, :], axis=1) / amplitude


def rapp_rise_db(pin_dbm, vsat: float, smoothness: float, r0: float = PORT_OHMS) -> np.ndarray:
    """Loss rise, dB, of the model's limiter at each available RF power, against zero drive."""
    return -20.0 * np.log10(rapp_gain(_amplitude(pin_dbm, r0), vsat, smoothness))


def _reference(p, cl, reference_dbm):
    matches = np.nonzero(np.isclose(p, reference_dbm, rtol=0.0, atol=1e-9))[0]
    if matches.size != 1:
        raise ValueError(f"the sweep has no point at the reference {reference_dbm:g} dBm")
    return float(cl[matches[0]])


def fit_rapp(pin_dbm, cl_db, reference_dbm: float = -30.0, r0: float = PORT_OHMS,
             max_compression_db: float = 3.0) -> Tuple[float, float]:
    """(vsat, smoothness) of the model's limiter fitted to a sweep of RF available power (dBm) and loss (dB).

    The rise of each point over the reference point is fitted, by least squares in dB, to the
    limiter's rise over the same reference, on the points that have risen by at most
    max_compression_db. The sweep may come in any order.
    """
    p, cl = _sorted_sweep(pin_dbm, cl_db)
    r0 = _positive(r0, "r0")
    max_compression_db = _positive(max_compression_db, "max_compression_db")
    rise = cl - _reference(p, cl, reference_dbm)
    used = (p != reference_dbm) & (rise <= max_compression_db)
    compressed = int(np.count_nonzero(used & (rise > 0.1)))
    if compressed < 2:
        raise ValueError(
            f"the sweep compresses by 0.1 to {max_compression_db:g} dB at {compressed} point(s), "
            f"need at least 2 to fit the limiter; rise over {reference_dbm:g} dBm: "
            f"{np.round(rise, 3).tolist()} dB"
        )
    if np.any(rise[used] < -0.1):
        raise ValueError("the sweep expands rather than compresses, so no limiter fits it")

    def residuals(q):
        vsat, smoothness = math.exp(q[0]), math.exp(q[1])
        model = rapp_rise_db(p[used], vsat, smoothness, r0) - rapp_rise_db([reference_dbm], vsat, smoothness, r0)[0]
        return model - rise[used]

    # start at a limiter whose 1 dB point sits at the sweep's 1 dB point, smoothness 1
    start_amplitude = float(_amplitude(p[used][np.argmin(np.abs(rise[used] - 1.0))], r0))
    fit = least_squares(residuals, x0=[math.log(start_amplitude), 0.0],
                        bounds=([math.log(1e-3), math.log(0.5)], [math.log(1e2), math.log(20.0)]),
                        xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise ValueError(f"the limiter fit did not converge: {fit.message}")
    return math.exp(fit.x[0]), math.exp(fit.x[1])


def rapp_p1db_dbm(vsat: float, smoothness: float, r0: float = PORT_OHMS) -> float:
    """The model's input P1dB, dBm available: the power at which the limiter's rise reaches 1 dB."""
    vsat = _positive(vsat, "vsat")
    smoothness = _positive(smoothness, "smoothness")
    r0 = _positive(r0, "r0")
    return float(brentq(lambda pin: rapp_rise_db([pin], vsat, smoothness, r0)[0] - _P1DB_RISE,
                        -80.0, 60.0, xtol=1e-6))


def _sorted_sweep(pin_dbm, cl_db):
    p, cl = _vector(pin_dbm, "input powers"), _vector(cl_db, "conversion losses")
    if p.size != cl.size:
        raise ValueError(f"{p.size} input powers but {cl.size} conversion losses")
    order = np.argsort(p, kind="stable")
    return _sweep(p[order], cl[order])


def _first_crossing(pin_dbm, cl_db):
    """(powers, rises over the lowest power, index of the first point risen 1 dB), or None."""
    p, cl = _sorted_sweep(pin_dbm, cl_db)
    rise = cl - cl[0]
    above = np.nonzero(rise >= _P1DB_RISE)[0]
    # the index is at least 1, since the rise at the lowest power is 0
    return (p, rise, int(above[0])) if above.size else None


def p1db_straddle(pin_dbm, cl_db) -> Optional[Tuple[float, float]]:
    """The two sweep points on either side of the first 1 dB rise over the lowest power, or None.

    The points may come in any order; the lowest power is the small-signal reference.
    """
    crossing = _first_crossing(pin_dbm, cl_db)
    if crossing is None:
        return None
    p, _, k = crossing
    return float(p[k - 1]), float(p[k])


def p1db_dbm(pin_dbm, cl_db) -> Optional[float]:
    """Input power (dBm) where the loss first rises 1 dB above its value at the lowest power.

    Linear between the two sweep points that straddle it; None if the sweep never gets there.
    The points may come in any order.
    """
    crossing = _first_crossing(pin_dbm, cl_db)
    if crossing is None:
        return None
    p, rise, k = crossing
    w = (_P1DB_RISE - rise[k - 1]) / (rise[k] - rise[k - 1])
    return float(p[k - 1] + w * (p[k] - p[k - 1]))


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
    limiter: Optional[Tuple[float, float]] = None,
    vlo: float = VLO_4DBM,
    r0: float = PORT_OHMS,
    axis: Optional[Tuple[float, float]] = None,
) -> str:
    """The `.model NAME ossel_mixer_model ...` text, one `+` line for each fit frequency."""
    if not isinstance(name, str) or not name or any(ch.isspace() for ch in name):
        raise ValueError(f"the model name must be one word, not {name!r}")
    rows = _rows(coefficients)
    vc = float(vc)
    if not math.isfinite(vc):
        raise ValueError(f"vc must be finite, not {vc!r}")
    vlo = _positive(vlo, "vlo")
    r0 = _positive(r0, "r0")
    lines = [f".model {name} ossel_mixer_model vc={vc:.10g} vlo={vlo:.10g} r0={r0:.10g}"]
    if limiter is not None:
        if len(tuple(limiter)) != 2:
            raise ValueError(f"the limiter must be (vsat, smoothness), not {limiter!r}")
        vsat, smoothness = (_positive(value, what) for value, what in zip(limiter, ("vsat", "smoothness")))
        lines.append(f"+ vsat={vsat:.10g} smoothness={smoothness:.10g}")
    if axis is not None:
        vmin, vmax = (float(v) for v in axis)
        if not (math.isfinite(vmin) and math.isfinite(vmax) and vmin < vmax):
            raise ValueError(f"the fitted axis must be (low, high) with low < high, not {axis!r}")
        lines.append(f"+ vmin={vmin:.10g} vmax={vmax:.10g}")
    for i, (f, row) in enumerate(zip(FIT_FREQUENCIES, rows), start=1):
        terms = " ".join(f"a{k}_{i}={a:.10g}" for k, a in enumerate(row))
        lines.append(f"+ f{i}={f:.10g} {terms}")
    return "\n".join(lines) + "\n"
