"""ossel.model fits, and model/ossel_mixer.va compiled with OpenVAF and run in ngspice."""

import math
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT, run_ngspice
from ossel import last_periods, power_dbm, read_plot, tone_amplitude
from ossel.model import (
    FIT_FREQUENCIES,
    VLO_4DBM,
    analytic_p1db_dbm,
    fit_cubic,
    fit_quadratic,
    fit_quartic,
    interpolate,
    model_card,
    p1db_dbm,
    quartic_minimum,
)

VA = ROOT / "model" / "ossel_mixer.va"

# made-up fit: every coefficient differs between frequencies, and a1 changes sign, so a swapped
# frequency, index or sign moves the loss by more than the tolerances
COEFFICIENTS = {
    6e9: (7.6, -3.0, 20.0),
    12e9: (8.8, -2.0, 25.0),
    18e9: (8.4, 1.5, 30.0),
    24e9: (8.1, 2.5, 22.0),
    30e9: (9.2, 4.0, 18.0),
}
VC = 0.6


def loss_db(coefficients, frf, vb, vc=VC):
    a0, a1, a2 = interpolate(coefficients, frf)
    u = vb - vc
    return a0 + a1 * u + a2 * u * u


def model_rise_db(c3, pin_dbm, r0=50.0):
    a2_pin = 2.0 * r0 * 1e-3 * 10.0 ** (np.asarray(pin_dbm) / 10.0)
    return -20.0 * np.log10(1.0 - 0.75 * c3 * a2_pin)


# --- fit_quartic


def test_fit_quartic_goes_through_five_points_and_recovers_a_quartic():
    vb = np.array([0.34, 0.47, 0.60, 0.73, 0.86])
    vc = 0.60
    truth = (8.4, 2.0, 100.0, 150.0, 400.0)
    u = vb - vc
    cl = sum(a * u ** k for k, a in enumerate(truth))
    assert fit_quartic(vb, cl, vc) == pytest.approx(truth, rel=1e-9)
    # a bent curve (no quartic) still comes back exactly at the five points
    bent = np.array([13.3, 10.2, 8.4, 11.4, 18.2])
    coefficients = fit_quartic(vb[::-1], bent[::-1], vc)
    assert sum(a * u ** k for k, a in enumerate(coefficients)) == pytest.approx(bent, abs=1e-9)


@pytest.mark.parametrize(
    "vb, cl, message",
    [
        ([0.3, 0.4, 0.5, 0.6], [9, 8, 8, 9], "exactly 5"),
        ([0.3, 0.4, 0.5, 0.6, 0.7, 0.8], [9, 8, 8, 9, 10, 11], "exactly 5"),
        ([0.3, 0.4, 0.4, 0.6, 0.7], [9, 8, 8, 9, 10], "repeat"),
        ([0.3, 0.4, 0.5, 0.6, 0.7], [9, 8, float("nan"), 9, 10], "NaN"),
    ],
)
def test_fit_quartic_refuses_bad_input(vb, cl, message):
    with pytest.raises(ValueError, match=message):
        fit_quartic(vb, cl, 0.5)


# --- fit_quadratic


# --- quartic_minimum

BASE = (8.4, 2.0, 100.0, 150.0, 400.0)


def quartic(coefficients, vb, vc=VC):
    u = np.asarray(vb) - vc
    return sum(a * u ** k for k, a in enumerate(coefficients))


def test_quartic_minimum_finds_the_lowest_loss_whichever_side_it_lies():
    # (u - 0.05)^2 * 100 + 8: least loss 8 dB at vc + 50 mV; mirrored, at vc - 50 mV
    right = (8.25, -10.0, 100.0, 0.0, 0.0)
    left = (8.25, 10.0, 100.0, 0.0, 0.0)
    assert quartic_minimum(right, VC, 0.3, 0.9) == pytest.approx((0.65, 8.0), abs=1e-4)
    assert quartic_minimum(left, VC, 0.3, 0.9) == pytest.approx((0.55, 8.0), abs=1e-4)
    # a minimum beyond the range is held at its edge
    assert quartic_minimum(right, VC, 0.3, 0.62)[0] == pytest.approx(0.62)


def test_quartic_minimum_rejects_an_empty_range():
    with pytest.raises(ValueError, match="low < high"):
        quartic_minimum(BASE, VC, 0.9, 0.3)


def test_fit_quadratic_recovers_coefficients_and_residuals():
    vb = np.array([0.35, 0.45, 0.55, 0.62, 0.7, 0.8, 0.95])
    vc = 0.62
    u = vb - vc
    exact = 8.4 + 1.5 * u + 30.0 * u * u
    a0, a1, a2, residuals = fit_quadratic(vb, exact, vc)
    assert (a0, a1, a2) == pytest.approx((8.4, 1.5, 30.0), abs=1e-10)
    assert np.max(np.abs(residuals)) < 1e-10

    # a residual pattern orthogonal to 1, u and u^2 leaves the coefficients and comes back as is
    design = np.column_stack((np.ones_like(u), u, u * u))
    q, _ = np.linalg.qr(design)
    pattern = np.array([0.05, -0.02, 0.03, -0.04, 0.01, 0.02, -0.03])
    pattern -= q @ (q.T @ pattern)
    a0, a1, a2, residuals = fit_quadratic(vb, exact + pattern, vc)
    assert (a0, a1, a2) == pytest.approx((8.4, 1.5, 30.0), abs=1e-10)
    assert residuals == pytest.approx(pattern, abs=1e-10)  # measured less fitted, not the reverse


def test_fit_quadratic_centre_moves_a0_only_as_it_should():
    vb = np.array([0.4, 0.5, 0.6, 0.7])
    cl = 8.0 + 2.0 * (vb - 0.5) + 10.0 * (vb - 0.5) ** 2
    a0, a1, a2, _ = fit_quadratic(vb, cl, 0.6)
    # re-centred at 0.6: a0 = CL(0.6), a1 = CL'(0.6)
    assert a0 == pytest.approx(8.0 + 0.2 + 0.1, abs=1e-10)
    assert a1 == pytest.approx(2.0 + 2.0 * 10.0 * 0.1, abs=1e-10)
    assert a2 == pytest.approx(10.0, abs=1e-10)


@pytest.mark.parametrize(
    "vb, cl, vc, message",
    [
        ([0.4, 0.5], [8.0, 8.1], 0.5, "at least 3"),
        ([0.4, 0.5, 0.5], [8.0, 8.1, 8.2], 0.5, "repeat"),
        ([0.4, 0.5, 0.6], [8.0, 8.1], 0.5, "3 bias voltages but 2"),
        ([0.4, 0.5, 0.6], [8.0, float("nan"), 8.2], 0.5, "NaN"),
        ([0.4, 0.5, float("inf")], [8.0, 8.1, 8.2], 0.5, "NaN or infinite"),
        ([0.4, 0.5, 0.6], [8.0, 8.1, 8.2], float("nan"), "vc"),
        ([0.4, 0.5, 0.6], ["8.0", "x", "8.2"], 0.5, "real numbers"),
    ],
)
def test_fit_quadratic_rejects_bad_input(vb, cl, vc, message):
    with pytest.raises(ValueError, match=message):
        fit_quadratic(vb, cl, vc)


# --- fit_cubic


def test_fit_cubic_recovers_c3_from_the_model_formula():
    pin = np.linspace(-30.0, 3.0, 10)
    for c3 in (1.5, 0.4):
        cl = 8.0 + model_rise_db(c3, pin)
        assert fit_cubic(pin, cl) == pytest.approx(c3, rel=1e-9)


def test_fit_cubic_ignores_points_beyond_max_compression():
    pin = np.array([-30.0, -10.0, -5.0, -2.0, 0.0, 2.0, 5.0])
    cl = 8.0 + model_rise_db(1.5, pin)
    assert cl[-1] - cl[0] > 3.0  # the last point has compressed beyond the default 3 dB
    cl[-1] += 5.0  # a wrong value there must not move the fit
    assert fit_cubic(pin, cl) == pytest.approx(1.5, rel=1e-9)
    # with a larger limit the wrong point is used and the fit moves
    assert fit_cubic(pin, cl, max_compression_db=20.0) != pytest.approx(1.5, rel=1e-3)


def test_fit_cubic_uses_r0():
    # the same sweep seen through a 25 ohm pin has half the A^2, so twice the c3
    pin = np.linspace(-30.0, 3.0, 10)
    cl = 8.0 + model_rise_db(1.5, pin, r0=25.0)
    assert fit_cubic(pin, cl, r0=25.0) == pytest.approx(1.5, rel=1e-9)
    assert fit_cubic(pin, cl) == pytest.approx(0.75, rel=1e-9)


def test_fit_cubic_needs_two_compressed_points():
    pin = [-30.0, -20.0, -10.0, 0.0]
    cl = [8.0, 8.0, 8.05, 8.3]  # one point above 0.1 dB
    with pytest.raises(ValueError, match="at 1 point"):
        fit_cubic(pin, cl)


def test_fit_cubic_rejects_expansion():
    pin = [-30.0, -20.0, -10.0, 0.0]
    cl = [8.0, 8.0, 7.7, 7.2]  # the loss falls: expansion only
    with pytest.raises(ValueError, match="at 0 point"):
        fit_cubic(pin, cl)
    # compression at two points, outweighed by expansion elsewhere
    pin = [-30.0, -20.0, -15.0, -10.0, -5.0, 0.0]
    cl = [8.0, 5.0, 5.0, 5.0, 8.2, 8.2]
    with pytest.raises(ValueError, match="expands"):
        fit_cubic(pin, cl)


def test_fit_cubic_rejects_unsorted_sweep():
    pin = np.linspace(-30.0, 3.0, 10)
    cl = 8.0 + model_rise_db(1.5, pin)
    with pytest.raises(ValueError, match="rise strictly"):
        fit_cubic(pin[::-1], cl[::-1])


# --- p1db_dbm and analytic_p1db_dbm


def test_p1db_on_hand_made_sweep():
    pin = [-30.0, -10.0, -5.0, -2.0, 0.0, 2.0]
    assert p1db_dbm(pin, [8.0, 8.0, 8.2, 8.6, 9.0, 9.5]) == pytest.approx(0.0, abs=1e-12)
    # straddled: 8.5 at -5 dBm and 9.5 at 0 dBm put 9.0 half way
    assert p1db_dbm([-10.0, -5.0, 0.0], [8.0, 8.5, 9.5]) == pytest.approx(-2.5, abs=1e-12)
    # the reference is the lowest power's loss, not the smallest loss
    assert p1db_dbm([-10.0, -5.0, 0.0], [8.0, 7.5, 8.75]) is None


def test_p1db_takes_the_first_crossing():
    assert p1db_dbm([-10.0, -5.0, 0.0, 5.0], [8.0, 9.2, 8.5, 9.5]) == pytest.approx(-10.0 + 5.0 / 1.2, abs=1e-12)


def test_p1db_none_when_never_reached():
    assert p1db_dbm([-30.0, -10.0, 0.0, 3.0], [8.0, 8.0, 8.4, 8.99]) is None


@pytest.mark.parametrize(
    "pin, cl, message",
    [
        ([2.0, 0.0, -2.0, -5.0, -10.0, -30.0], [9.5, 9.0, 8.6, 8.2, 8.0, 8.0], "rise strictly"),
        ([-30.0, -10.0, -10.0, 0.0], [8.0, 8.0, 8.5, 9.5], "rise strictly"),
        ([-30.0, -10.0, 0.0], [8.0, 8.5], "3 input powers but 2"),
        ([-30.0], [8.0], "at least 2"),
        ([-30.0, -10.0, 0.0], [8.0, float("nan"), 9.5], "NaN"),
    ],
)
def test_p1db_rejects_bad_sweep(pin, cl, message):
    with pytest.raises(ValueError, match=message):
        p1db_dbm(pin, cl)


def test_analytic_p1db():
    c3 = 1.5
    a1_squared = (1.0 - 10.0 ** (-1.0 / 20.0)) / (0.75 * c3)
    assert analytic_p1db_dbm(c3) == pytest.approx(10.0 * math.log10(1000.0 * a1_squared / 100.0), abs=1e-12)
    # the model formula rises exactly 1 dB there
    assert model_rise_db(c3, analytic_p1db_dbm(c3)) == pytest.approx(1.0, abs=1e-12)
    # a dense sweep of the formula finds the same point
    pin = np.linspace(-40.0, 2.0, 4201)
    assert p1db_dbm(pin, 8.0 + model_rise_db(c3, pin)) == pytest.approx(analytic_p1db_dbm(c3), abs=0.01)
    # four times c3 is 6 dB lower; a 25 ohm pin is 3 dB lower in available power
    assert analytic_p1db_dbm(4 * c3) == pytest.approx(analytic_p1db_dbm(c3) - 10 * math.log10(4), abs=1e-12)
    assert analytic_p1db_dbm(c3, r0=25.0) == pytest.approx(analytic_p1db_dbm(c3) + 10 * math.log10(2), abs=1e-12)
    assert analytic_p1db_dbm(0.0) is None
    assert analytic_p1db_dbm(-1.0) is None
    with pytest.raises(ValueError, match="finite"):
        analytic_p1db_dbm(float("nan"))


# --- interpolate and model_card


def test_interpolate_is_piecewise_linear_and_held_at_the_ends():
    for f, row in COEFFICIENTS.items():
        assert interpolate(COEFFICIENTS, f) == pytest.approx(row, abs=1e-12)
    mid = [(a + b) / 2 for a, b in zip(COEFFICIENTS[12e9], COEFFICIENTS[18e9])]
    assert interpolate(COEFFICIENTS, 15e9) == pytest.approx(mid, abs=1e-12)
    quarter = [a + 0.25 * (b - a) for a, b in zip(COEFFICIENTS[24e9], COEFFICIENTS[30e9])]
    assert interpolate(COEFFICIENTS, 25.5e9) == pytest.approx(quarter, abs=1e-12)
    assert interpolate(COEFFICIENTS, 1e9) == pytest.approx(COEFFICIENTS[6e9], abs=1e-12)
    assert interpolate(COEFFICIENTS, 40e9) == pytest.approx(COEFFICIENTS[30e9], abs=1e-12)


@pytest.mark.parametrize(
    "coefficients, message",
    [
        ({f: (1.0, 2.0, 3.0) for f in FIT_FREQUENCIES[:4]}, "exactly the fit frequencies"),
        ({**{f: (1.0, 2.0, 3.0) for f in FIT_FREQUENCIES[:4]}, 31e9: (1.0, 2.0, 3.0)}, "exactly"),
        ({**{f: (1.0, 2.0, 3.0) for f in FIT_FREQUENCIES}, 31e9: (1.0, 2.0, 3.0)}, "exactly"),
        ({**{f: (1.0, 2.0, 3.0) for f in FIT_FREQUENCIES}, 6e9: (1.0, 2.0)}, r"\(a0, a1, a2\)"),
        ({**{f: (1.0, 2.0, 3.0) for f in FIT_FREQUENCIES}, 18e9: (1.0, float("nan"), 3.0)}, "NaN"),
        ([(f, (1.0, 2.0, 3.0)) for f in FIT_FREQUENCIES], "dict"),
    ],
)
def test_coefficients_must_hold_the_five_fit_frequencies(coefficients, message):
    with pytest.raises(ValueError, match=message):
        interpolate(coefficients, 18e9)
    with pytest.raises(ValueError, match=message):
        model_card("mixm", coefficients, VC, 0.0)


def test_model_card_text():
    card = model_card("mixm", COEFFICIENTS, VC, 1.25)
    lines = card.splitlines()
    assert lines[0].split()[:3] == [".model", "mixm", "ossel_mixer_model"]
    assert all(line.startswith("+ ") for line in lines[1:])
    values = {}
    words = lines[0].split()[3:] + [w for line in lines[1:] for w in line.split()[1:]]
    for word in words:
        key, value = word.split("=")
        assert key not in values
        values[key] = float(value)
    assert values.pop("vc") == VC
    assert values.pop("c3") == 1.25
    assert values.pop("vlo") == pytest.approx(0.5012, abs=1e-4)
    assert values.pop("r0") == 50.0
    for i, f in enumerate(FIT_FREQUENCIES, start=1):
        assert values.pop(f"f{i}") == f
        assert (values.pop(f"a0_{i}"), values.pop(f"a1_{i}"), values.pop(f"a2_{i}")) == COEFFICIENTS[f]
    assert not values


@pytest.mark.parametrize(
    "kwargs, message",
    [
        (dict(name="mix m"), "one word"),
        (dict(name=""), "one word"),
        (dict(c3=-0.1), "c3"),
        (dict(vc=float("inf")), "vc"),
        (dict(vlo=0.0), "vlo"),
        (dict(r0=-50.0), "r0"),
    ],
)
def test_model_card_rejects_bad_values(kwargs, message):
    args = dict(name="mixm", coefficients=COEFFICIENTS, vc=VC, c3=0.0)
    args.update(kwargs)
    with pytest.raises(ValueError, match=message):
        model_card(**args)


def test_vlo_is_4_dbm_into_50_ohm():
    assert power_dbm(VLO_4DBM, 50.0) == pytest.approx(4.0, abs=1e-12)


# --- the Verilog-A model in ngspice

PRF_SMALL = -33.0  # dBm, the conversion benches' RF drive
PLO = 4.0  # dBm
F_IF = 1e9


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    exe = shutil.which("openvaf")
    if exe is None:
        pytest.fail("openvaf is not on PATH: the Verilog-A model cannot be compiled")
    out = tmp_path_factory.mktemp("model") / "ossel_mixer.osdi"
    # OpenVAF builds for the host CPU unless told otherwise
    cmd = [exe, "--target_cpu", "generic", str(VA), "-o", str(out)]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0 or not out.is_file():
        pytest.fail(f"openvaf failed ({proc.returncode}):\n{proc.stdout}\n{proc.stderr}")
    return out


def source_amplitude(p_dbm):
    """Peak EMF of a 50 ohm source of available power p_dbm."""
    return 2.0 * math.sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (p_dbm / 10.0))


def run_model(folder, osdi_path, card, cases):
    """Loss (dB, RF available power less IF power in 50 ohm) of each (frf, prf_dbm, vb) case.

    Each case is its own instance between its own 50 ohm ports, with the LO at frf - 1 GHz.
    """
    lines = ["* ossel_mixer_model between 50 ohm ports", card.rstrip()]
    for k, (frf, prf, vb) in enumerate(cases):
        lines += [
            f"vrf{k} rfs{k} 0 dc 0 sin(0 {source_amplitude(prf):.12g} {frf:.12g})",
            f"rrf{k} rfs{k} rf{k} 50",
            f"vlo{k} los{k} 0 dc 0 sin(0 {source_amplitude(PLO):.12g} {frf - F_IF:.12g})",
            f"rlo{k} los{k} lo{k} 50",
            f"rif{k} if{k} 0 50",
            f"vvb{k} vb{k} 0 dc {vb:.12g}",
            f"Nmix{k} rf{k} lo{k} if{k} vb{k} mixm frf={frf:.12g}",
        ]
    raw = folder / "model.raw"
    lines += [
        ".save " + " ".join(f"v(if{k})" for k in range(len(cases))),
        ".control",
        f"pre_osdi {osdi_path}",
        "set num_threads=1",
        # the model has no memory, so one whole IF period after the first is enough
        "tran 0.5p 2n 0 0.5p",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    run_ngspice(folder, "\n".join(lines) + "\n")
    if not raw.is_file():
        pytest.fail(f"ngspice wrote no rawfile {raw}")
    plot = read_plot(raw, "transient")
    time = plot.scale
    start, stop = last_periods(time, 1)
    losses = []
    for k, (_, prf, _) in enumerate(cases):
        amplitude = tone_amplitude(time, plot[f"v(if{k})"], F_IF, start, stop)
        losses.append(prf - power_dbm(amplitude, 50.0))
    return losses


def test_model_loss_follows_the_bias_quadratic(tmp_path, osdi):
    card = model_card("mixm", COEFFICIENTS, VC, 0.0)
    biases = (VC, VC + 0.1, VC - 0.15)
    measured = run_model(tmp_path, osdi, card, [(18e9, PRF_SMALL, vb) for vb in biases])
    a0, a1, a2 = COEFFICIENTS[18e9]
    assert measured[0] == pytest.approx(a0, abs=0.05)
    for vb, loss in zip(biases, measured):
        u = vb - VC
        assert loss == pytest.approx(a0 + a1 * u + a2 * u * u, abs=0.05)


def test_model_loss_follows_a_quartic_and_holds_the_axis_ends(tmp_path, osdi):
    quartic = {f: (8.4, 2.0, 100.0, 150.0, 400.0) for f in FIT_FREQUENCIES}
    card = model_card("mixm", quartic, VC, 0.0, axis=(VC - 0.2, VC + 0.2))

    def expected(vb):
        u = min(max(vb, VC - 0.2), VC + 0.2) - VC
        return sum(a * u ** k for k, a in enumerate(quartic[18e9]))

    # 0.15 V off the centre the u^3 and u^4 terms add 0.5 and 0.2 dB; beyond the axis the end holds
    biases = (VC + 0.15, VC - 0.15, VC + 0.3, VC - 0.35)
    measured = run_model(tmp_path, osdi, card, [(18e9, PRF_SMALL, vb) for vb in biases])
    for vb, loss in zip(biases, measured):
        assert loss == pytest.approx(expected(vb), abs=0.05)
    assert measured[2] == pytest.approx(expected(VC + 0.2), abs=0.05)


def test_model_loss_interpolates_in_frequency(tmp_path, osdi):
    card = model_card("mixm", COEFFICIENTS, VC, 0.0)
    vb = VC + 0.1
    frequencies = (12e9, 15e9, 18e9, 5e9, 27e9)
    measured = dict(zip(frequencies, run_model(tmp_path, osdi, card, [(f, PRF_SMALL, vb) for f in frequencies])))
    assert measured[15e9] == pytest.approx((loss_db(COEFFICIENTS, 12e9, vb) + loss_db(COEFFICIENTS, 18e9, vb)) / 2, abs=0.05)
    assert measured[15e9] == pytest.approx((measured[12e9] + measured[18e9]) / 2, abs=0.05)
    # below 6 GHz the 6 GHz fit holds
    assert measured[5e9] == pytest.approx(loss_db({f: COEFFICIENTS[6e9] for f in FIT_FREQUENCIES}, 5e9, vb), abs=0.05)
    assert measured[27e9] == pytest.approx(loss_db(COEFFICIENTS, 27e9, vb), abs=0.05)


def test_model_compresses_1_db_at_the_analytic_p1db(tmp_path, osdi):
    c3 = 1.5
    p1db = analytic_p1db_dbm(c3)
    card = model_card("mixm", COEFFICIENTS, VC, c3)
    small, large = run_model(tmp_path, osdi, card, [(18e9, PRF_SMALL, VC), (18e9, p1db, VC)])
    assert small == pytest.approx(COEFFICIENTS[18e9][0], abs=0.05)
    assert large - small == pytest.approx(1.0, abs=0.1)
