from __future__ import annotations

import math
from typing import Tuple

import numpy as np

from .ports import IF_FREQUENCY, PORT_OHMS

__all__ = [
    "IF_PERIOD",
    "ToneError",
    "last_periods",
    "tone_amplitude",
    "fourier_integral",
    "power_dbm",
    "watts_to_dbm",
    "port_power",
    "port_power_dbm",
]

# every tone of the mixer is a multiple of the IF, so one IF period holds whole cycles of each
IF_PERIOD = 1.0 / IF_FREQUENCY

_WHOLE_TOL = 1e-6
_GAUSS_N = 6
_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(_GAUSS_N)
_MAX_PHASE_STEP = math.pi / 4
_NEAR_DUPLICATE = 1e-2  # samples closer than this x median step are merged
_MARGIN = 4


class ToneError(ValueError):
    pass


def _as_arrays(time, x) -> Tuple[np.ndarray, np.ndarray]:
    t = np.asarray(time)
    v = np.asarray(x)
    if t.ndim != 1 or v.ndim != 1:
        raise ToneError(f"time and signal must be 1-D (got shapes {t.shape} and {v.shape})")
    if t.shape != v.shape:
        raise ToneError(f"time has {t.size} samples but the signal has {v.size}")
    if np.iscomplexobj(t) or np.iscomplexobj(v):
        if np.iscomplexobj(t) and np.any(t.imag != 0):
            raise ToneError("time is complex: pass the transient's real time vector")
        if np.iscomplexobj(v) and np.any(v.imag != 0):
            raise ToneError("the signal is complex: pass a real transient waveform")
        t, v = t.real, v.real
    t = t.astype(float)
    v = v.astype(float)
    if t.size < 2:
        raise ToneError(f"need at least 2 samples, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ToneError("time holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        k = int(np.nonzero(np.diff(t) < 0)[0][0])
        raise ToneError(f"time is not increasing: t[{k}]={t[k]:.6g} s > t[{k + 1}]={t[k + 1]:.6g} s")
    return t, v


def _ns(t: float) -> str:
    return f"{t * 1e9:.6g} ns"


def _clamp_window(t: np.ndarray, start: float, stop: float) -> Tuple[float, float]:
    start = float(start)
    stop = float(stop)
    if not (math.isfinite(start) and math.isfinite(stop)):
        raise ToneError(f"window [{start}, {stop}] is not finite")
    if stop <= start:
        raise ToneError(f"window [{_ns(start)}, {_ns(stop)}] is empty or reversed")
    tol = 1e-9 * (stop - start)
    if start < t[0] - tol or stop > t[-1] + tol:
        raise ToneError(
            f"window [{_ns(start)}, {_ns(stop)}] is outside the data, which runs "
            f"from {_ns(t[0])} to {_ns(t[-1])}"
        )
    return max(start, float(t[0])), min(stop, float(t[-1]))


def last_periods(time, n: int, period: float = IF_PERIOD) -> Tuple[float, float]:
    """(start, stop) of the last n whole periods, aligned to multiples of the period from t = 0."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise ToneError(f"the number of periods must be a whole number >= 1, not {n!r}")
    period = float(period)
    if not (period > 0 and math.isfinite(period)):
        raise ToneError(f"period must be positive, not {period!r}")
    t = np.asarray(time, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ToneError("time must be a 1-D array of at least 2 samples")
    t_end = float(t[-1])
    k = math.floor(t_end / period + _WHOLE_TOL)
    stop = k * period
    start = (k - int(n)) * period
    if start < float(t[0]) - 1e-9 * period:
        have = math.floor((t_end - float(t[0])) / period + _WHOLE_TOL)
        raise ToneError(
            f"the run from {_ns(t[0])} to {_ns(t_end)} holds {max(have, 0)} whole "
            f"periods of {_ns(period)} ending at {_ns(stop)}, not the {n} asked for"
        )
    return start, stop


def _whole(count: float) -> bool:
    return abs(count - round(count)) <= _WHOLE_TOL * max(1.0, abs(count))


def tone_amplitude(
    time,
    x,
    freq: float,
    start: float,
    stop: float,
    *,
    period: float = IF_PERIOD,
    min_points_per_cycle: float = 8.0,
    method: str = "cubic",
) -> complex:
    """Peak complex amplitude of freq over [start, stop], phase referred to t = 0; the mean for freq = 0.

    The window must hold whole periods and whole cycles of freq, inside the data.
    """
    freq = float(freq)
    period = float(period)
    if not (math.isfinite(freq) and freq >= 0):
        raise ToneError(f"frequency must be >= 0, not {freq!r}")
    if not (math.isfinite(period) and period > 0):
        raise ToneError(f"period must be positive, not {period!r}")
    t, v = _as_arrays(time, x)
    start, stop = float(start), float(stop)
    if not (stop > start):
        raise ToneError(f"window [{_ns(start)}, {_ns(stop)}] is empty or reversed")
    width = stop - start
    periods = width / period
    if not _whole(periods) or round(periods) < 1:
        raise ToneError(
            f"window [{_ns(start)}, {_ns(stop)}] is {periods:.6g} periods of "
            f"{_ns(period)}, not a whole number"
        )
    cycles = freq * width
    if freq > 0 and not _whole(cycles):
        raise ToneError(
            f"{freq / 1e9:.6g} GHz makes {cycles:.6g} cycles in the window of "
            f"{_ns(width)}, not a whole number (tones must be multiples of 1/period)"
        )
    start, stop = _clamp_window(t, start, stop)
    inside = int(np.count_nonzero((t >= start) & (t <= stop)))
    if freq > 0:
        per_cycle = inside / cycles
        if per_cycle < min_points_per_cycle:
            raise ToneError(
                f"too few samples for {freq / 1e9:.6g} GHz: {inside} in "
                f"{round(cycles)} cycles is {per_cycle:.3g} per cycle, need at "
                f"least {min_points_per_cycle:g} (lower the transient's max step)"
            )
    elif inside < 2:
        raise ToneError(f"too few samples in the window: {inside}")
    return fourier_integral(t, v, freq, start, stop, method=method)


def fourier_integral(time, x, freq: float, start: float, stop: float, *, method: str = "cubic") -> complex:
    """2/W times the integral of x(t) exp(-j 2 pi f t) over the window, with no whole-cycle check.

    Each sample step is joined by the cubic through its four nearest samples and integrated by
    6-point Gauss-Legendre in pieces of at most 1/8 cycle, with the window edges cut exactly.
    """
    if method not in ("cubic", "linear"):
        raise ToneError(f"method must be 'cubic' or 'linear', not {method!r}")
    t, v = _as_arrays(time, x)
    start, stop = _clamp_window(t, start, stop)
    freq = float(freq)
    omega = 2.0 * math.pi * freq

    # window and stencil margin
    lo = max(int(np.searchsorted(t, start, side="right")) - 1 - _MARGIN, 0)
    hi = min(int(np.searchsorted(t, stop, side="left")) + 1 + _MARGIN, t.size)
    near_time, near_signal = t[lo:hi], v[lo:hi]
    if not np.all(np.isfinite(near_signal)):
        raise ToneError("the signal holds NaN or infinite values in the window")
    near_time, near_signal = _merge_close(near_time, near_signal)
    if near_time.size < 2:
        raise ToneError("fewer than 2 distinct samples around the window")

    # breakpoints
    inner = near_time[(near_time > start) & (near_time < stop)]
    edges = np.concatenate(([start], inner, [stop]))
    a, b = edges[:-1], edges[1:]
    # pieces of at most 1/8 cycle
    pieces = np.maximum(1, np.ceil(omega * (b - a) / _MAX_PHASE_STEP)).astype(int)
    if pieces.max() > 1:
        interval = np.repeat(np.arange(a.size), pieces)
        first = np.cumsum(pieces) - pieces
        k = np.arange(interval.size) - first[interval]
        h = (b - a)[interval] / pieces[interval]
        a = a[interval] + k * h
        b = a + h
        b[np.cumsum(pieces) - 1] = edges[1:]
    half = 0.5 * (b - a)
    mid = 0.5 * (b + a)
    nodes = mid[:, None] + half[:, None] * _GAUSS_X[None, :]
    weights = half[:, None] * _GAUSS_W[None, :]
    # sample step of each piece
    step = np.clip(np.searchsorted(near_time, mid, side="right") - 1, 0, near_time.size - 2)
    values = _interpolate(near_time, near_signal, step, nodes, method)
    if omega == 0.0:
        integral = complex(np.sum(weights * values))
        return integral / (stop - start)
    kernel = np.exp(-1j * omega * nodes)
    integral = complex(np.sum(weights * values * kernel))
    return 2.0 * integral / (stop - start)


def _merge_close(t: np.ndarray, v: np.ndarray) -> Tuple[np.ndarray, np.ndarray]:
    # ngspice repeats a time point or takes a tiny step at breakpoints, and a cubic through two
    # samples a hair apart turns solver noise into large slopes; an exact repeat keeps the later value
    if t.size < 3:
        keep = np.concatenate((np.diff(t) > 0, [True]))
        return t[keep], v[keep]
    dt = np.diff(t)
    positive = dt[dt > 0]
    if positive.size == 0:
        return t[-1:], v[-1:]
    tiny = _NEAR_DUPLICATE * float(np.median(positive))
    keep = np.concatenate((dt > 0, [True]))
    t, v = t[keep], v[keep]
    if np.all(np.diff(t) >= tiny):
        return t, v
    kept = [0]
    last = t[0]
    for i in range(1, t.size):
        if t[i] - last >= tiny:
            kept.append(i)
            last = t[i]
    if kept[-1] != t.size - 1:
        kept[-1] = t.size - 1
    kept = np.asarray(kept)
    return t[kept], v[kept]


def _interpolate(t: np.ndarray, v: np.ndarray, step: np.ndarray, nodes: np.ndarray, method: str) -> np.ndarray:
    if method == "linear" or t.size < 4:
        return np.interp(nodes, t, v)
    j0 = np.clip(step - 1, 0, t.size - 4)
    origin = t[step][:, None]
    ts = [(t[j0 + k] - t[step])[:, None] for k in range(4)]
    vs = [v[j0 + k][:, None] for k in range(4)]
    u = nodes - origin
    out = np.zeros_like(nodes)
    for k in range(4):
        term = vs[k]
        for m in range(4):
            if m != k:
                term = term * (u - ts[m]) / (ts[k] - ts[m])
        out = out + term
    return out


def watts_to_dbm(watts: float) -> float:
    watts = float(watts)
    if math.isnan(watts) or watts < 0:
        raise ValueError(f"power must be >= 0 W to be put in dBm, not {watts!r}")
    if watts == 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def power_dbm(amplitude, resistance: float = PORT_OHMS) -> float:
    """dBm of a tone of peak amplitude (V) across resistance."""
    resistance = float(resistance)
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"resistance must be positive, not {resistance!r}")
    mag = abs(complex(amplitude))
    if math.isnan(mag):
        raise ValueError("amplitude is NaN")
    return watts_to_dbm(mag * mag / (2.0 * resistance))


def port_power(v_amplitude, i_amplitude) -> float:
    # i_amplitude flows into the port; for a port fed by a voltage source that is -i(vsrc)
    return 0.5 * float((complex(v_amplitude) * complex(i_amplitude).conjugate()).real)


def port_power_dbm(v_amplitude, i_amplitude) -> float:
    p = port_power(v_amplitude, i_amplitude)
    if p < 0:
        raise ValueError(
            f"power into the port is negative ({p:.4g} W): the port delivers power; "
            "check the sign of the current"
        )
    return watts_to_dbm(p)
