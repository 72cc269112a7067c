"""ossel.tone on synthetic, unevenly sampled signals."""

import math

import numpy as np
import pytest

from ossel.tone import (
    IF_PERIOD,
    ToneError,
    fourier_integral,
    last_periods,
    port_power,
    port_power_dbm,
    power_dbm,
    tone_amplitude,
    watts_to_dbm,
)

DB_TOL = 0.1  # the measurement must be this close in magnitude ...
DEG_TOL = 3.0  # ... and in phase

# the test signal: a small IF tone under a large LO and RF and a DC offset
A_IF = 1e-3 * np.exp(1j * math.radians(40.0))  # 1 mV at 1 GHz, 40 degrees
A_LO = 0.2 * np.exp(-1.0j)  # 17 GHz
A_RF = 0.1 * np.exp(0.5j)  # 18 GHz
DC = 0.3
T_END = 12e-9


def signal(t):
    out = np.full_like(t, DC)
    for a, f in ((A_IF, 1e9), (A_LO, 17e9), (A_RF, 18e9)):
        out += abs(a) * np.cos(2 * np.pi * f * t + np.angle(a))
    return out


def uneven_time(points_per_18g_cycle=24, seed=20240611, t_end=T_END):
    """Random steps between 0.2 and 1.8 times the mean, like an ngspice run."""
    rng = np.random.default_rng(seed)
    mean = 1.0 / 18e9 / points_per_18g_cycle
    steps = rng.uniform(0.2, 1.8, size=int(1.3 * t_end / mean)) * mean
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < t_end]
    return np.append(t, t_end)


@pytest.fixture(scope="module")
def run():
    t = uneven_time()
    steps = np.diff(t)
    assert steps.max() / steps.min() > 5  # really uneven
    return t, signal(t)


def agrees(measured, truth, db_tol=DB_TOL, deg_tol=DEG_TOL):
    """True when measured is within db_tol in magnitude and deg_tol in phase."""
    if measured == 0 or truth == 0:
        return measured == truth
    db = 20 * math.log10(abs(measured) / abs(truth))
    deg = math.degrees(np.angle(measured / truth))
    return abs(db) <= db_tol and abs(deg) <= deg_tol


def test_if_tone_recovered(run):
    t, x = run
    start, stop = last_periods(t, 10)
    assert (start, stop) == pytest.approx((2e-9, 12e-9), abs=1e-20)
    a = tone_amplitude(t, x, 1e9, start, stop)
    assert agrees(a, A_IF)
    # and with room to spare: the 0.1 dB tolerance is not what makes it pass
    assert agrees(a, A_IF, db_tol=0.02, deg_tol=0.2)


def test_injected_errors_are_caught(run):
    """The check above is tight enough to see a factor of 2, a swapped sign
    and a window shifted by a fraction of a period."""
    t, x = run
    start, stop = last_periods(t, 10)
    a = tone_amplitude(t, x, 1e9, start, stop)
    assert agrees(a, A_IF)
    assert not agrees(a, 2 * A_IF)  # factor of 2 in amplitude
    assert not agrees(a, A_IF / 2)
    assert not agrees(a, -A_IF)  # swapped sign: 180 degrees
    assert not agrees(a, A_IF * 1.03)  # even 0.26 dB
    assert not agrees(a, A_IF * np.exp(1j * math.radians(5)))  # or 5 degrees
    # a window whose end is shifted by a fraction of a period is refused ...
    for frac in (0.1, 0.25, 0.5):
        with pytest.raises(ToneError, match="not a whole number"):
            tone_amplitude(t, x, 1e9, start, stop - frac * IF_PERIOD)
        with pytest.raises(ToneError, match="not a whole number"):
            tone_amplitude(t, x, 1e9, start + frac * IF_PERIOD, stop)
        # ... and would be wrong: the bare integral over it leaks the LO and RF
        wrong = fourier_integral(t, x, 1e9, start, stop - frac * IF_PERIOD)
        assert not agrees(wrong, A_IF), frac
        wrong = fourier_integral(t, x, 1e9, start + frac * IF_PERIOD, stop)
        assert not agrees(wrong, A_IF), frac
    # a window of whole periods moved by a fraction of a period is still whole
    # periods; the phase is referred to t = 0, so the result stays the truth
    moved = tone_amplitude(t, x, 1e9, start - 0.37 * IF_PERIOD, stop - 0.37 * IF_PERIOD)
    assert agrees(moved, A_IF, db_tol=0.02, deg_tol=0.2)


def test_other_components_recovered(run):
    t, x = run
    start, stop = last_periods(t, 10)
    assert agrees(tone_amplitude(t, x, 17e9, start, stop), A_LO, 0.01, 0.05)
    assert agrees(tone_amplitude(t, x, 18e9, start, stop), A_RF, 0.01, 0.05)
    assert tone_amplitude(t, x, 0.0, start, stop) == pytest.approx(DC, abs=1e-6)
    # a tone that is not there
    assert abs(tone_amplitude(t, x, 2e9, start, stop)) < 1e-5
    assert abs(tone_amplitude(t, x, 35e9, start, stop)) < 1e-4


def test_windows_of_one_and_three_periods(run):
    t, x = run
    for n in (1, 3):
        start, stop = last_periods(t, n)
        assert stop - start == pytest.approx(n * IF_PERIOD)
        assert agrees(tone_amplitude(t, x, 1e9, start, stop), A_IF)


@pytest.mark.parametrize("phase_deg", [-180, -90, 0, 33, 90, 179])
def test_phase_reference_is_t0(phase_deg):
    t = uneven_time(points_per_18g_cycle=3, t_end=5e-9)  # ~54 points per 1 GHz cycle
    phi = math.radians(phase_deg)
    x = 0.7 * np.cos(2 * np.pi * 2e9 * t + phi)
    a = tone_amplitude(t, x, 2e9, 1e-9, 5e-9)
    assert abs(a - 0.7 * np.exp(1j * phi)) < 1e-4
    s = tone_amplitude(t, 0.7 * np.sin(2 * np.pi * 2e9 * t), 2e9, 1e-9, 5e-9)
    assert abs(s - 0.7 * np.exp(-0.5j * np.pi)) < 1e-4  # sin = cos(wt - 90 deg)


def test_linear_method_is_coarser_but_sound(run):
    t, x = run
    start, stop = last_periods(t, 10)
    fine = uneven_time(points_per_18g_cycle=64)
    a = tone_amplitude(fine, signal(fine), 1e9, start, stop, method="linear")
    assert agrees(a, A_IF)
    with pytest.raises(ToneError, match="method"):
        tone_amplitude(t, x, 1e9, start, stop, method="fft")


def test_repeated_and_near_repeated_time_points(run):
    """ngspice may repeat a time point or take a tiny step at a breakpoint."""
    t, x = run
    start, stop = last_periods(t, 10)
    k = np.arange(100, t.size - 100, 97)
    t2 = np.sort(np.concatenate((t, t[k], t[k] + 1e-22)))
    x2 = signal(t2)
    assert agrees(tone_amplitude(t2, x2, 1e9, start, stop), A_IF, 0.02, 0.2)


def test_window_outside_data_raises(run):
    t, x = run
    with pytest.raises(ToneError, match="outside the data"):
        tone_amplitude(t, x, 1e9, -1e-9, 3e-9)
    with pytest.raises(ToneError, match="outside the data"):
        tone_amplitude(t, x, 1e9, 10e-9, 13e-9)
    with pytest.raises(ToneError, match="outside the data"):
        tone_amplitude(t, x, 1e9, 20e-9, 25e-9)
    with pytest.raises(ToneError, match="empty or reversed"):
        tone_amplitude(t, x, 1e9, 5e-9, 5e-9)


def test_window_not_whole_periods_raises(run):
    t, x = run
    with pytest.raises(ToneError, match="2.5 periods of 1 ns, not a whole number"):
        tone_amplitude(t, x, 1e9, 2e-9, 4.5e-9)
    with pytest.raises(ToneError, match="1.5 GHz makes 1.5 cycles"):
        tone_amplitude(t, x, 1.5e9, 2e-9, 3e-9)


def test_too_few_points_per_cycle_raises():
    t = np.linspace(0, 10e-9, 501)  # 20 ps steps: 50 per 1 GHz cycle, 1.7 per 30 GHz
    x = np.cos(2 * np.pi * 1e9 * t)
    assert abs(tone_amplitude(t, x, 1e9, 0, 10e-9) - 1) < 1e-5
    assert abs(tone_amplitude(t, x, 6e9, 0, 10e-9)) < 1e-4  # 8.3 per cycle: allowed
    with pytest.raises(ToneError, match="too few samples for 30 GHz: .* need at least 8"):
        tone_amplitude(t, x, 30e9, 0, 10e-9)
    with pytest.raises(ToneError, match="too few samples for 7 GHz"):
        tone_amplitude(t, x, 7e9, 0, 10e-9)


def test_bad_inputs_raise(run):
    t, x = run
    with pytest.raises(ToneError, match="not increasing"):
        tone_amplitude(t[::-1], x, 1e9, 2e-9, 12e-9)
    with pytest.raises(ToneError, match="samples but the signal has"):
        tone_amplitude(t, x[:-1], 1e9, 2e-9, 12e-9)
    bad = x.copy()
    bad[t.size // 2] = np.nan
    with pytest.raises(ToneError, match="NaN"):
        tone_amplitude(t, bad, 1e9, 2e-9, 12e-9)
    with pytest.raises(ToneError, match="frequency"):
        tone_amplitude(t, x, -1e9, 2e-9, 12e-9)


def test_last_periods():
    t = np.linspace(0, 20e-9, 2001)
    assert last_periods(t, 4) == pytest.approx((16e-9, 20e-9), abs=1e-20)
    # a run that stops just short of, or past, a period boundary
    assert last_periods(t * (1 - 1e-12), 4) == pytest.approx((16e-9, 20e-9), abs=1e-20)
    assert last_periods(np.linspace(0, 20.6e-9, 101), 4) == pytest.approx((16e-9, 20e-9), abs=1e-20)
    assert last_periods(t, 20) == pytest.approx((0, 20e-9), abs=1e-20)
    with pytest.raises(ToneError, match="holds 20 whole periods .* not the 21 asked for"):
        last_periods(t, 21)
    with pytest.raises(ToneError, match="whole number >= 1"):
        last_periods(t, 0)
    with pytest.raises(ToneError, match="whole number >= 1"):
        last_periods(t, 2.5)


def test_power_helpers():
    assert power_dbm(1.0) == pytest.approx(10.0)  # 1 V peak into 50 ohm = 10 mW
    assert power_dbm(1.0j) == pytest.approx(10.0)
    assert power_dbm(math.sqrt(0.1)) == pytest.approx(0.0)
    assert power_dbm(1e-3) == pytest.approx(-50.0)
    assert power_dbm(1.0, resistance=100) == pytest.approx(10 * math.log10(5))
    assert power_dbm(0) == -math.inf
    with pytest.raises(ValueError):
        power_dbm(1.0, resistance=0)
    assert watts_to_dbm(1e-3) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        watts_to_dbm(-1e-3)
    # power into a port: 0.5 Re(V conj(I))
    assert port_power(1.0, 0.02) == pytest.approx(0.01)
    assert port_power(1.0, 0.02j) == pytest.approx(0.0)
    assert port_power(1.0 * np.exp(0.3j), 0.02 * np.exp(0.3j)) == pytest.approx(0.01)
    assert port_power_dbm(1.0, 0.02) == pytest.approx(10.0)
    with pytest.raises(ValueError, match="negative"):
        port_power_dbm(1.0, -0.02)


def test_runs_fast_on_a_long_record():
    """A 200 ns record at 40 points per 18 GHz cycle (144 000 samples)."""
    t = uneven_time(points_per_18g_cycle=40, t_end=200e-9)
    x = signal(t)
    start, stop = last_periods(t, 100)
    a = tone_amplitude(t, x, 1e9, start, stop)
    assert agrees(a, A_IF, 0.01, 0.1)


@pytest.mark.parametrize("method", ["cubic", "linear"])
def test_long_steps_integrate_exactly(method):
    """A ramp is joined exactly by lines and cubics, so the only error left is
    the integration of exp(-j w t): it must be exact even over steps that span
    several cycles of f (the window edges fall between samples)."""
    f = 3e9
    t = np.concatenate((np.linspace(0, 4e-9, 400), [5.3e-9], np.linspace(6.1e-9, 10e-9, 400)))
    x = 2.0 + 5e8 * t
    start, stop = 1e-9, 9e-9
    a = tone_amplitude(t, x, f, start, stop, method=method)
    w = 2 * np.pi * f
    # 2/W * integral of (2 + c t) exp(-j w t) over whole cycles = 2/W * c * j W / w * exp(-j w start)
    truth = 2 * 5e8 * 1j / w * np.exp(-1j * w * start)
    assert abs(a - truth) < 1e-9 * abs(truth)
    assert tone_amplitude(t, x, 0.0, start, stop, method=method) == pytest.approx(2.0 + 5e8 * 5e-9, rel=1e-12)
