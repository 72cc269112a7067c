from __future__ import annotations

import math
import numbers
from typing import Any, Hashable, Iterable, List, Mapping, Tuple, Union

__all__ = ["worst_max", "worst_min", "best_code", "DEFAULT_CODE", "code_value"]

# ties go to the least key, and a code tie to the code nearest the default, then the lower one,
# so no pick depends on the order of its input
DEFAULT_CODE = 0b1000

Pairs = Union[Mapping[Hashable, Any], Iterable[Tuple[Hashable, Any]]]


def _pairs(values: Pairs, what: str) -> List[Tuple[Hashable, float]]:
    if isinstance(values, (str, bytes)):
        raise TypeError(f"{what}: expected a dict or (key, value) pairs, not a string")
    if isinstance(values, Mapping):
        items = list(values.items())
    else:
        items = []
        for item in values:
            try:
                key, value = item
            except (TypeError, ValueError):
                raise TypeError(f"{what}: expected (key, value) pairs, got {item!r}") from None
            items.append((key, value))
    if not items:
        raise ValueError(f"{what}: empty input, nothing to pick from")
    seen = set()
    out = []
    for key, value in items:
        if key in seen:
            raise ValueError(f"{what}: key {key!r} given twice")
        seen.add(key)
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{what}: value of {key!r} is not a real number: {value!r}")
        value = float(value)
        if math.isnan(value):
            raise ValueError(f"{what}: value of {key!r} is NaN")
        out.append((key, value))
    return out


def _key_order(keys: List[Hashable]) -> List[Hashable]:
    try:
        return sorted(keys)
    except TypeError:
        return sorted(keys, key=lambda k: (type(k).__name__, repr(k)))


def _first_key(keys: List[Hashable]) -> Hashable:
    return _key_order(keys)[0]


def worst_max(values: Pairs) -> Tuple[Hashable, float]:
    """The (key, value) with the largest value, e.g. the worst S11 in dB.

    Ties go to the least key.
    """
    items = _pairs(values, "worst_max")
    top = max(v for _, v in items)
    key = _first_key([k for k, v in items if v == top])
    return key, top


def worst_min(values: Pairs) -> Tuple[Hashable, float]:
    """The (key, value) with the least value, e.g. the least isolation in dB.

    Ties go to the least key.
    """
    items = _pairs(values, "worst_min")
    low = min(v for _, v in items)
    key = _first_key([k for k, v in items if v == low])
    return key, low


def code_value(code: Any) -> int:
    """The integer of a trim code: an int (8) or a string of bits ("1000")."""
    if isinstance(code, bool):
        raise ValueError(f"trim code {code!r} is a bool, not a code")
    if isinstance(code, numbers.Integral):
        value = int(code)
    elif isinstance(code, str) and code and set(code) <= {"0", "1"}:
        value = int(code, 2)
    else:
        raise ValueError(f"trim code {code!r} is neither an integer nor a string of bits like '1000'")
    if value < 0:
        raise ValueError(f"trim code {code!r} is negative")
    return value


def best_code(losses: Pairs, tolerance_db: float = 0.0, default: Any = DEFAULT_CODE) -> Any:
    """The code of least loss, from ``{code: loss_db}`` or (code, loss) pairs, returned as given.

    Codes are integers or strings of bits ("1000" = 8). Losses within ``tolerance_db`` of the least
    tie, and a tie goes to the code nearest ``default``, then to the lower code.
    """
    tolerance_db = float(tolerance_db)
    if math.isnan(tolerance_db) or tolerance_db < 0:
        raise ValueError(f"best_code: tolerance_db must be >= 0, not {tolerance_db!r}")
    items = _pairs(losses, "best_code")
    home = code_value(default)
    by_value = {}
    for code, _ in items:
        n = code_value(code)
        if n in by_value:
            raise ValueError(f"best_code: codes {by_value[n]!r} and {code!r} are the same code {n}")
        by_value[n] = code
    low = min(v for _, v in items)
    tied = [code for code, v in items if v <= low + tolerance_db]
    return min(tied, key=lambda c: (abs(code_value(c) - home), code_value(c)))
