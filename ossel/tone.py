"""Tone amplitudes from ngspice transients (non-uniform time steps).

The complex amplitude of a tone of frequency ``f`` in ``x(t)`` over a window
``[start, stop]`` that holds whole cycles of ``f`` is::

    A = 2 / W * integral_start^stop x(t) * exp(-j*2*pi*f*t) dt,   W = stop - start

so ``a*cos(2*pi*f*t + phi)`` gives ``a*exp(j*phi)``: the peak amplitude, with
the phase referred to t = 0 of the simulation (not to the window start).  For
f = 0 the mean of x over the window is returned.

The samples are joined by a piecewise cubic: on each step ``[t_i, t_i+1]`` the
cubic through the four nearest samples ``t_i-1 .. t_i+2`` (Lagrange, on the
uneven steps as they are).  The product with ``exp(-j*2*pi*f*t)`` is then
integrated with 6-point Gauss-Legendre on every step, cut into pieces of at
most 1/8 of a cycle of f, and the window edges are cut exactly where they fall
(between samples), so the only error is that of the cubic through the samples.
``method="linear"`` uses straight lines between samples instead (the exact
integral of the linearly interpolated signal).

The IF period (1 ns at IF 1 GHz) holds whole cycles of every tone in the
mixer (all multiples of 1 GHz), so windows are whole numbers of that period.
"""

from __future__ import annotations

import math
from typing import Tuple

import numpy as np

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

IF_PERIOD = 1e-9
"""Base period: IF 1 GHz. Every tone of the mixer (multiples of 1 GHz) completes
whole cycles in it."""

_WHOLE_TOL = 1e-6  # how close to a whole number a count of periods/cycles must be
_GAUSS_N = 6
_GAUSS_X, _GAUSS_W = np.polynomial.legendre.leggauss(_GAUSS_N)
_MAX_PHASE_STEP = math.pi / 4  # radians of f per Gauss piece
_NEAR_DUPLICATE = 1e-2  # samples closer than this x median step are merged
_MARGIN = 4  # samples kept beyond each window edge for the cubic stencils


class ToneError(ValueError):
    """A tone cannot be measured as asked (window, sampling or input fault)."""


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
    """The window of the last ``n`` whole periods of the run.

    The window ends on the last multiple of ``period`` not after the end of
    the data (so it is aligned to the IF period from t = 0) and starts
    ``n * period`` earlier.  Returns ``(start, stop)`` in seconds.
    """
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
    """Peak complex amplitude of the tone ``freq`` in ``x`` over ``[start, stop]``.

    ``a*cos(2*pi*freq*t + phi)`` gives ``a*exp(1j*phi)`` (phase referred to
    t = 0); ``freq = 0`` gives the mean.  Raises :class:`ToneError` if the
    window is outside the data, is not a whole number of ``period`` (or of
    cycles of ``freq``), or holds fewer than ``min_points_per_cycle`` samples
    per cycle of ``freq`` on average.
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
    """``2/W * integral x(t) exp(-j 2 pi f t) dt`` over ``[start, stop]`` (the mean for f = 0).

    The bare integral behind :func:`tone_amplitude`, with no check that the
    window holds whole periods or enough samples: over a window that is not a
    whole number of cycles the result leaks other tones and is wrong.
    """
    if method not in ("cubic", "linear"):
        raise ToneError(f"method must be 'cubic' or 'linear', not {method!r}")
    t, v = _as_arrays(time, x)
    start, stop = _clamp_window(t, start, stop)
    freq = float(freq)
    omega = 2.0 * math.pi * freq

    # the samples that matter: the window plus a few on each side
    lo = max(int(np.searchsorted(t, start, side="right")) - 1 - _MARGIN, 0)
    hi = min(int(np.searchsorted(t, stop, side="left")) + 1 + _MARGIN, t.size)
    tl, vl = t[lo:hi], v[lo:hi]
    if not np.all(np.isfinite(vl)):
        raise ToneError("the signal holds NaN or infinite values in the window")
    tl, vl = _merge_close(tl, vl)
    if tl.size < 2:
        raise ToneError("fewer than 2 distinct samples around the window")

    # integration breakpoints: the window edges and every sample inside
    inner = tl[(tl > start) & (tl < stop)]
    edges = np.concatenate(([start], inner, [stop]))
    a, b = edges[:-1], edges[1:]
    # cut each step so that f turns by at most _MAX_PHASE_STEP per piece
    pieces = np.maximum(1, np.ceil(omega * (b - a) / _MAX_PHASE_STEP)).astype(int)
    if pieces.max() > 1:
        seg = np.repeat(np.arange(a.size), pieces)
        first = np.cumsum(pieces) - pieces
        k = np.arange(seg.size) - first[seg]
        h = (b - a)[seg] / pieces[seg]
        a = a[seg] + k * h
        b = a + h
        b[np.cumsum(pieces) - 1] = edges[1:]  # exact right ends
    half = 0.5 * (b - a)
    mid = 0.5 * (b + a)
    nodes = mid[:, None] + half[:, None] * _GAUSS_X[None, :]
    weights = half[:, None] * _GAUSS_W[None, :]
    # which sample step each piece lies in (by its midpoint)
    step = np.clip(np.searchsorted(tl, mid, side="right") - 1, 0, tl.size - 2)
    values = _interpolate(tl, vl, step, nodes, method)
    if omega == 0.0:
        integral = complex(np.sum(weights * values))
        return integral / (stop - start)
    kernel = np.exp(-1j * omega * nodes)
    integral = complex(np.sum(weights * values * kernel))
    return 2.0 * integral / (stop - start)


def _merge_close(t: np.ndarray, v: np.ndarray) -> Tuple[np.ndarray, np.ndarray]:
    """Drop samples that (nearly) repeat the time of the one before.

    ngspice may repeat a time point or take a tiny step at a breakpoint; a
    cubic through two samples a hair apart would turn solver noise into large
    slopes.  Of samples closer than 1 % of the median step, the first is kept
    (an exact repeat keeps the last value, the one after the event).
    """
    if t.size < 3:
        keep = np.concatenate((np.diff(t) > 0, [True]))
        return t[keep], v[keep]
    dt = np.diff(t)
    positive = dt[dt > 0]
    if positive.size == 0:
        return t[-1:], v[-1:]
    tiny = _NEAR_DUPLICATE * float(np.median(positive))
    # exact repeats: keep the last of each run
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
    if kept[-1] != t.size - 1:  # keep the final sample, drop the one before
        kept[-1] = t.size - 1
    idx = np.asarray(kept)
    return t[idx], v[idx]


def _interpolate(t: np.ndarray, v: np.ndarray, step: np.ndarray, nodes: np.ndarray, method: str) -> np.ndarray:
    if method == "linear" or t.size < 4:
        return np.interp(nodes, t, v)
    j0 = np.clip(step - 1, 0, t.size - 4)
    origin = t[step][:, None]  # shift times to the step for precision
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
    """Power in dBm; 0 W gives -inf, negative power raises."""
    watts = float(watts)
    if math.isnan(watts) or watts < 0:
        raise ValueError(f"power must be >= 0 W to be put in dBm, not {watts!r}")
    if watts == 0:
        return -math.inf
    return 10.0 * math.log10(watts / 1e-3)


def power_dbm(amplitude, resistance: float = 50.0) -> float:
    """Power in dBm of a tone of peak amplitude ``amplitude`` (V, complex or
    real) across ``resistance`` ohms: ``|a|^2 / (2 R)``."""
    resistance = float(resistance)
    if not (resistance > 0 and math.isfinite(resistance)):
        raise ValueError(f"resistance must be positive, not {resistance!r}")
    mag = abs(complex(amplitude))
    if math.isnan(mag):
        raise ValueError("amplitude is NaN")
    return watts_to_dbm(mag * mag / (2.0 * resistance))


def port_power(v_amplitude, i_amplitude) -> float:
    """Real power (W) delivered into a port at one tone: ``0.5 * Re(V * conj(I))``.

    ``V`` and ``I`` are peak complex amplitudes at the same frequency (from
    :func:`tone_amplitude`), ``I`` the current flowing *into* the port's
    positive terminal.  For a port fed by an ngspice voltage source ``vsrc``
    (+ node on the port) the current into the port is ``-i(vsrc)``, since
    ngspice counts a source's current from its + node through the source.
    """
    return 0.5 * float((complex(v_amplitude) * complex(i_amplitude).conjugate()).real)


def port_power_dbm(v_amplitude, i_amplitude) -> float:
    """:func:`port_power` in dBm (raises if the power flows out of the port)."""
    p = port_power(v_amplitude, i_amplitude)
    if p < 0:
        raise ValueError(
            f"power into the port is negative ({p:.4g} W): the port delivers power; "
            "check the sign of the current"
        )
    return watts_to_dbm(p)
