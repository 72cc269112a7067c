"""The production trim procedure of the gate bias, run alike by a tester and by the sign-off bench."""

from __future__ import annotations

import math
import numbers
import os
from dataclasses import dataclass
from typing import Any, Callable, Dict, Iterable, List, Mapping, NamedTuple, Sequence, Tuple, Union

import numpy as np

from .pick import best_code
from .ports import IF_FREQUENCY, PORT_OHMS, RF_DBM
from .rawfile import RawFileError, read_plot
from .tone import IF_PERIOD, ToneError, last_periods, power_dbm, tone_amplitude

__all__ = [
    "TRIM_RF_HZ",
    "TRIM_RF_DBM",
    "IF_HZ",
    "PORT_OHMS",
    "CODES",
    "TrimError",
    "TrimResult",
    "BestBias",
    "if_power_dbm",
    "rawfile_if_power_dbm",
    "record_if_power_dbm",
    "loss_db",
    "sweep",
    "pick",
    "trim",
    "best_bias",
    "trim_error",
    "check_rising",
]

TRIM_RF_HZ = 18e9
# earlier names of the shared port figures, still imported
TRIM_RF_DBM = RF_DBM
IF_HZ = IF_FREQUENCY
CODES = tuple(range(16))  # TRIM3..TRIM0 = 0000 .. 1111

_ROUND_OFF = 1e-9  # a tone this far below the record's peak is no tone (double round-off is 1e-16)

Record = Union[float, Tuple[Sequence[float], Sequence[float]], str, "os.PathLike[str]"]
Losses = Union[Mapping[int, float], Iterable[Tuple[int, float]]]


class TrimError(ValueError):
    pass


def _bits(code: int) -> str:
    return format(code, "04b")


# IF power of one record


def if_power_dbm(time, v_if, ohms: float = PORT_OHMS, periods: int = 1, settle_db: float = 0.1) -> float:
    """IF power (dBm into ohms) over the last ``periods`` whole IF periods of a capture.

    The ``periods`` just before must give the same amplitude within ``settle_db``: a capture
    taken while the IF is still growing or decaying is refused, not measured.
    """
    try:
        start, stop = last_periods(time, 2 * periods, IF_PERIOD)
        middle = start + periods * IF_PERIOD
        earlier = tone_amplitude(time, v_if, IF_FREQUENCY, start, middle, period=IF_PERIOD)
        later = tone_amplitude(time, v_if, IF_FREQUENCY, middle, stop, period=IF_PERIOD)
    except ToneError as e:
        raise TrimError(f"the IF capture cannot be measured: {e}") from e
    # a record with no IF still yields a tone at the level of round-off of the Fourier sum
    t = np.asarray(time, dtype=float)
    peak = float(np.max(np.abs(np.asarray(v_if)[(t >= start) & (t <= stop)])))
    if min(abs(earlier), abs(later)) <= _ROUND_OFF * peak:
        raise TrimError(
            f"the IF capture holds no 1 GHz tone ({abs(later):.3g} V against a swing of {peak:.3g} V)"
        )
    drift = 20.0 * math.log10(abs(later) / abs(earlier))
    if not abs(drift) <= settle_db:
        raise TrimError(
            f"the IF capture is not settled: the 1 GHz tone moves by {drift:+.3f} dB between the "
            f"last two windows of {periods} IF period(s), more than {settle_db:g} dB"
        )
    return power_dbm(later, ohms)


def rawfile_if_power_dbm(path, vector: str = "v(if)", **kw) -> float:
    """:func:`if_power_dbm` of ``vector`` in the transient plot of an ngspice rawfile."""
    try:
        plot = read_plot(path, "transient")
        time, v_if = plot["time"], plot[vector]
    except RawFileError as e:
        raise TrimError(f"{os.fspath(path)}: {e.reason}") from e
    except KeyError as e:
        raise TrimError(f"{os.fspath(path)}: {e.args[0]}") from e
    try:
        return if_power_dbm(time, v_if, **kw)
    except TrimError as e:
        raise TrimError(f"{os.fspath(path)}: {vector}: {e}") from e


def record_if_power_dbm(record: Record) -> float:
    """IF power (dBm) of one record: a power in dBm, a (time, v_if) pair or a rawfile path."""
    if isinstance(record, (str, os.PathLike)):
        return rawfile_if_power_dbm(record)
    if isinstance(record, (tuple, list)) and len(record) == 2:
        return if_power_dbm(*record)
    if isinstance(record, numbers.Real) and not isinstance(record, bool):
        power = float(record)
        if not math.isfinite(power):
            raise TrimError(f"the IF power reading is {power}, not a number of dBm")
        return power
    raise TrimError(
        f"a record must be an IF power in dBm, a (time, v_if) pair or a rawfile path, not {record!r:.80}"
    )


def loss_db(record: Record, rf_dbm: float = RF_DBM) -> float:
    """Conversion loss (dB) of one record: RF available power less IF power."""
    return _finite(rf_dbm, "the RF power") - record_if_power_dbm(record)


def _finite(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TrimError(f"{what} must be a finite number, not {value!r}")
    return float(value)


# code sweep and pick


def _code(code: Any) -> int:
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code <= 15:
        raise TrimError(f"code {code!r} is not a trim code (an integer 0 to 15)")
    return int(code)


def _check_all_codes(codes: List[int]) -> None:
    seen = set()
    for code in codes:
        if code in seen:
            raise TrimError(f"code {code} ({_bits(code)}) is given twice")
        seen.add(code)
    missing = [c for c in CODES if c not in seen]
    if missing:
        raise TrimError("codes missing: " + ", ".join(f"{c} ({_bits(c)})" for c in missing))


def sweep(source: Callable[[int], Record], codes: Sequence[int] = CODES,
          rf_dbm: float = RF_DBM) -> Dict[int, float]:
    """{code: loss_db}, stepping ``codes`` (all 16, each once, in the order given)."""
    codes = [_code(c) for c in codes]
    _check_all_codes(codes)  # before the first step, so a bad list wastes no part time
    rf_dbm = _finite(rf_dbm, "the RF power")
    losses = {}
    for code in codes:
        try:
            losses[code] = loss_db(source(code), rf_dbm)
        except TrimError as e:
            raise TrimError(f"code {code} ({_bits(code)}): {e}") from e
    return losses


def pick(losses: Losses) -> int:
    """The code of least loss; a tie goes to the code nearest 1000, then to the lower one."""
    if isinstance(losses, Mapping):
        items = list(losses.items())
    else:
        items = []
        for item in losses:
            if not (isinstance(item, (tuple, list)) and len(item) == 2):
                raise TrimError(f"expected (code, loss) pairs, got {item!r}")
            items.append(tuple(item))
    codes = [_code(c) for c, _ in items]
    _check_all_codes(codes)
    table = {}
    for code, loss in zip(codes, (v for _, v in items)):
        table[code] = _finite(loss, f"the loss of code {code} ({_bits(code)})")
    return int(best_code(table))


@dataclass(frozen=True)
class TrimResult:
    code: int
    losses: Dict[int, float]  # dB, in the order stepped

    @property
    def bits(self) -> str:
        """The code as TRIM3..TRIM0."""
        return _bits(self.code)

    @property
    def loss_db(self) -> float:
        return self.losses[self.code]


def trim(source: Callable[[int], Record], codes: Sequence[int] = CODES,
         rf_dbm: float = RF_DBM) -> TrimResult:
    """Sweep every code and pick the one of least loss."""
    losses = sweep(source, codes, rf_dbm)
    return TrimResult(code=pick(losses), losses=losses)


# best continuous bias and error after trim

_GOLDEN = (math.sqrt(5.0) - 1.0) / 2.0  # 0.618: each step keeps this share of the bracket


class BestBias(NamedTuple):
    vb: float
    loss: float
    at_edge: bool


def best_bias(loss_at: Callable[[float], float], lo: float, hi: float, step: float = 0.005,
              tol: float = 1e-4, edge: float = 0.010) -> BestBias:
    """The gate bias of least loss on [lo, hi], from ``loss_at(vb) -> loss_db``, each bias run once.

    A grid at ``step`` or finer finds the basin without assuming one minimum, and a golden-section
    search narrows it to ``tol``. Where ``at_edge`` is set the loss may go on falling beyond the axis,
    so the caller prints no value.
    """
    lo, hi = _finite(lo, "lo"), _finite(hi, "hi")
    step, tol, edge = _finite(step, "step"), _finite(tol, "tol"), _finite(edge, "edge")
    if not hi > lo:
        raise TrimError(f"the bias axis [{lo:g}, {hi:g}] V is empty or reversed")
    if not (step > 0 and tol > 0 and edge >= 0):
        raise TrimError(f"step ({step:g}) and tol ({tol:g}) must be > 0, edge ({edge:g}) >= 0")

    runs: Dict[float, float] = {}

    def run(vb: float) -> float:
        if vb not in runs:
            loss = loss_at(vb)
            if isinstance(loss, bool) or not isinstance(loss, numbers.Real) or not math.isfinite(loss):
                raise TrimError(f"the loss at VB = {vb:.6g} V is {loss!r}, not a finite number of dB")
            runs[vb] = float(loss)
        return runs[vb]

    n = max(1, math.ceil((hi - lo) / step - 1e-9))
    grid = [lo + (hi - lo) * k / n for k in range(n + 1)]
    k = min(range(n + 1), key=lambda i: (run(grid[i]), i))
    a, b = grid[max(k - 1, 0)], grid[min(k + 1, n)]

    # golden section on [a, b]: keep the side of the lower inner point
    c, d = b - _GOLDEN * (b - a), a + _GOLDEN * (b - a)
    while b - a > tol:
        if run(c) <= run(d):
            b, d = d, c
            c = b - _GOLDEN * (b - a)
        else:
            a, c = c, d
            d = a + _GOLDEN * (b - a)

    vb = min(runs, key=lambda v: (runs[v], v))  # the grid point too: the search only ever adds
    at_edge = vb - lo <= edge or hi - vb <= edge
    return BestBias(vb, runs[vb], bool(at_edge))


def trim_error(losses: Mapping[int, float], code: int, best_loss: float) -> float:
    """Loss at the trimmed code less the loss at the best continuous bias (dB).

    Both sides must come from one source read by one measurement: a fit on one side only puts the
    fit's offset into the error.
    """
    code = _code(code)
    if code not in losses:
        raise TrimError(f"code {code} ({_bits(code)}) has no loss")
    return _finite(losses[code], f"the loss of code {code}") - _finite(best_loss, "the best loss")


def check_rising(voltages: Sequence[float]) -> None:
    """Raise TrimError unless the 16 code voltages rise strictly from code 0 to code 15.

    A failed operating point leaves the previous voltage in place, which reads as a flat step.
    """
    values = list(voltages)
    if len(values) != len(CODES):
        raise TrimError(f"{len(values)} code voltages, not {len(CODES)}")
    for code, v in enumerate(values):
        _finite(v, f"the voltage of code {code} ({_bits(code)})")
    for code in CODES[1:]:
        if not values[code] > values[code - 1]:
            raise TrimError(
                f"code {code} ({_bits(code)}) at {values[code]:.6g} V does not rise above code "
                f"{code - 1} ({_bits(code - 1)}) at {values[code - 1]:.6g} V"
            )
    return None
