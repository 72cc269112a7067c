"""ossel.pick: order-independent worst/best picks."""

import itertools
import math

import numpy as np
import pytest

from ossel.pick import DEFAULT_CODE, best_code, code_value, worst_max, worst_min

S11 = {"6g": -12.5, "9g": -9.1, "12g": -7.8, "15g": -10.0}  # dB, worst is -7.8
ISO = {5e9: 31.0, 8e9: 18.2, 11e9: 24.0}  # dB, least is 18.2


def orders(d):
    """The items of d in every order, as lists of pairs and as dicts."""
    for perm in itertools.permutations(d.items()):
        yield list(perm)
        yield dict(perm)


def test_worst_max_any_order():
    for values in orders(S11):
        assert worst_max(values) == ("12g", -7.8)


def test_worst_min_any_order():
    for values in orders(ISO):
        assert worst_min(values) == (8e9, 18.2)


def test_two_unequal_values_both_orders():
    assert worst_max([("a", 1.0), ("b", 2.0)]) == worst_max([("b", 2.0), ("a", 1.0)]) == ("b", 2.0)
    assert worst_min([("a", 1.0), ("b", 2.0)]) == worst_min([("b", 2.0), ("a", 1.0)]) == ("a", 1.0)
    assert best_code({7: 5.2, 9: 5.1}) == best_code({9: 5.1, 7: 5.2}) == 9
    assert best_code([(3, 6.0), (12, 7.0)]) == best_code([(12, 7.0), (3, 6.0)]) == 3


def test_ties_go_to_the_least_key_whatever_the_order():
    tied = {"c": -7.0, "a": -7.0, "b": -9.0}
    for values in orders(tied):
        assert worst_max(values) == ("a", -7.0)
    tied = {30e9: 15.0, 6e9: 15.0, 12e9: 20.0}
    for values in orders(tied):
        assert worst_min(values) == (6e9, 15.0)
    # keys that do not compare: ordered by type name then repr
    mixed = {("x", 1): 1.0, 3: 1.0}
    for values in orders(mixed):
        assert worst_max(values) == (3, 1.0)


def test_best_code_any_order():
    losses = {c: 8.0 + 0.05 * (c - 5) ** 2 for c in range(16)}
    for perm in itertools.islice(itertools.permutations(losses.items()), 200):
        assert best_code(dict(perm)) == 5
        assert best_code(list(perm)) == 5
    rng = np.random.default_rng(3)
    for _ in range(50):
        items = list(losses.items())
        rng.shuffle(items)
        assert best_code(items) == 5


def test_best_code_ties():
    assert DEFAULT_CODE == 8 == code_value("1000")
    # closest to 1000 = 8 first ...
    for values in orders({3: 6.0, 8: 6.0, 12: 6.0}):
        assert best_code(values) == 8
    for values in orders({5: 6.0, 10: 6.0, 2: 7.0}):
        assert best_code(values) == 10  # |10-8| = 2 < |5-8| = 3
    # ... then the lower code
    for values in orders({6: 6.0, 10: 6.0, 15: 9.0}):
        assert best_code(values) == 6
    # bit strings are codes too, returned as given
    for values in orders({"0111": 6.0, "1001": 6.0, "0000": 6.5}):
        assert best_code(values) == "0111"
    # within a tolerance
    assert best_code({2: 6.00, 7: 6.04, 13: 6.2}) == 2
    assert best_code({2: 6.00, 7: 6.04, 13: 6.2}, tolerance_db=0.05) == 7
    assert best_code({2: 6.00, 7: 6.04, 13: 6.2}, tolerance_db=0.05, default=0) == 2


@pytest.mark.parametrize("func", [worst_max, worst_min, best_code])
def test_nan_and_empty_raise(func):
    with pytest.raises(ValueError, match="NaN"):
        func({1: 2.0, 2: math.nan})
    with pytest.raises(ValueError, match="NaN"):
        func([(1, np.nan), (2, 3.0)])
    with pytest.raises(ValueError, match="empty"):
        func({})
    with pytest.raises(ValueError, match="empty"):
        func([])
    with pytest.raises(ValueError, match="given twice"):
        func([(1, 2.0), (1, 3.0)])
    with pytest.raises(ValueError, match="not a real number"):
        func({1: "low"})
    with pytest.raises(ValueError, match="not a real number"):
        func({1: 1 + 2j})
    with pytest.raises(TypeError):
        func([1.0, 2.0])


def test_infinities_are_values():
    assert worst_min({"a": math.inf, "b": 20.0}) == ("b", 20.0)
    assert worst_max({"a": -math.inf, "b": -20.0}) == ("b", -20.0)
    assert worst_max({"a": math.inf, "b": 1.0}) == ("a", math.inf)


def test_bad_codes_raise():
    with pytest.raises(ValueError, match="same code 8"):
        best_code({8: 1.0, "1000": 2.0})
    with pytest.raises(ValueError, match="neither an integer nor a string of bits"):
        best_code({"10x0": 1.0})
    with pytest.raises(ValueError, match="negative"):
        best_code({-1: 1.0})
    with pytest.raises(ValueError, match="tolerance_db"):
        best_code({1: 1.0}, tolerance_db=-0.1)
