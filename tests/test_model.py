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
    fit_quadratic,
    fit_quartic,
    fit_rapp,
    interpolate,
    model_card,
    p1db_dbm,
    p1db_straddle,
    quartic_minimum,
    rapp_gain,
    rapp_p1db_dbm,
    rapp_rise_db,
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


def envelope_rapp_rise_db(pin_dbm, asat, p, r0=50.0):
    """Rise of a Rapp envelope law, whose P1dB is known in closed form."""
    amplitude = np.sqrt(2.0 * r0 * 1e-3 * 10.0 ** (np.asarray(pin_dbm, dtype=float) / 10.0))
    return 10.0 / p * np.log10(1.0 + (amplitude / asat) ** (2.0 * p))


def envelope_rapp_p1db_dbm(asat, p, r0=50.0):
    amplitude = asat * (10.0 ** (p / 10.0) - 1.0) ** (1.0 / (2.0 * p))
    return 10.0 * math.log10(1000.0 * amplitude ** 2 / (2.0 * r0))


# fit_quartic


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


# fit_quadratic


# quartic_minimum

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


# the limiter, its fit and the P1dB reader

LIMITER = (0.35, 0.9)


def test_rapp_gain_is_one_for_small_signals_and_a_clipper_for_large():
    assert rapp_gain([1e-4], *LIMITER)[0] == pytest.approx(1.0, abs=1e-6)
    # a sharp knee driven ten times past vsat is a clipper: its fundamental is 4/pi of vsat
    assert rapp_gain([3.5], 0.35, 20.0)[0] * 3.5 == pytest.approx(4.0 / math.pi * 0.35, rel=0.01)
    gains = rapp_gain([0.1, 0.2, 0.4], *LIMITER)
    assert np.all(np.diff(gains) < 0)


def test_rapp_p1db_rises_1_db_and_scales_with_vsat():
    p1db = rapp_p1db_dbm(*LIMITER)
    assert rapp_rise_db([p1db], *LIMITER)[0] == pytest.approx(1.0, abs=1e-4)
    # twice vsat is 6 dB more power; a 25 ohm pin is 3 dB more available power
    assert rapp_p1db_dbm(0.7, 0.9) == pytest.approx(p1db + 20 * math.log10(2), abs=1e-4)
    assert rapp_p1db_dbm(*LIMITER, r0=25.0) == pytest.approx(p1db + 10 * math.log10(2), abs=1e-4)
    with pytest.raises(ValueError, match="vsat"):
        rapp_p1db_dbm(0.0, 1.0)


def limiter_sweep(pin, limiter=LIMITER, offset=8.0):
    return offset + rapp_rise_db(pin, *limiter)


@pytest.mark.parametrize("order", [1, -1])
def test_fit_rapp_recovers_the_limiter_in_either_order(order):
    pin = np.array([-30.0, -8.0, -6.0, -4.5, -3.0, 0.0])
    for limiter in (LIMITER, (0.22, 2.5)):
        vsat, smoothness = fit_rapp(pin[::order], limiter_sweep(pin, limiter)[::order])
        assert (vsat, smoothness) == pytest.approx(limiter, rel=1e-4)


def test_fit_rapp_ignores_points_beyond_max_compression():
    pin = np.array([-30.0, -6.0, -3.0, 0.0, 6.0])
    cl = limiter_sweep(pin)
    cl[-1] += 5.0  # far past 3 dB, where the transistors no longer follow any limiter
    assert fit_rapp(pin, cl) == pytest.approx(LIMITER, rel=1e-4)
    assert fit_rapp(pin, cl, max_compression_db=20.0) != pytest.approx(LIMITER, rel=1e-2)


def test_fit_rapp_needs_the_reference_and_two_compressed_points():
    pin = np.array([-30.0, -20.0, -3.0])
    with pytest.raises(ValueError, match="at least 2"):
        fit_rapp(pin, limiter_sweep(pin))
    with pytest.raises(ValueError, match="reference"):
        fit_rapp([-29.0, -6.0, -3.0, 0.0], limiter_sweep([-29.0, -6.0, -3.0, 0.0]))


def test_fit_rapp_rejects_expansion():
    with pytest.raises(ValueError, match="expands"):
        fit_rapp([-30.0, -6.0, -3.0, 0.0], [8.0, 8.3, 8.6, 7.5])


@pytest.mark.parametrize("order", [1, -1])
def test_p1db_reader_on_a_known_law_between_close_points(order):
    asat, p = 0.4, 1.2
    known = envelope_rapp_p1db_dbm(asat, p)
    # coarse points 3 dB apart read the knee off by tenths of a dB; two points 0.4 dB either side do not
    coarse = np.array([-30.0, -9.0, -6.0, -3.0, 0.0, 3.0])
    coarse_reading = p1db_dbm(coarse[::order], (8.0 + envelope_rapp_rise_db(coarse, asat, p))[::order])
    assert abs(coarse_reading - known) > 0.05
    pin = np.sort(np.append(coarse, [known - 0.4, known + 0.4]))
    cl = 8.0 + envelope_rapp_rise_db(pin, asat, p)
    assert p1db_dbm(pin[::order], cl[::order]) == pytest.approx(known, abs=0.02)
    assert p1db_straddle(pin[::order], cl[::order]) == pytest.approx((known - 0.4, known + 0.4), abs=1e-12)


def test_p1db_reader_on_hand_made_sweeps():
    pin = [-30.0, -10.0, -5.0, -2.0, 0.0, 3.0]
    assert p1db_dbm(pin, [8.0, 8.0, 8.2, 8.6, 9.0, 9.5]) == pytest.approx(0.0, abs=1e-12)
    assert p1db_dbm([-10.0, -5.0, 0.0], [8.0, 8.5, 9.5]) == pytest.approx(-2.5, abs=1e-12)
    # the first crossing counts
    assert p1db_dbm([-10.0, -5.0, 0.0, 5.0], [8.0, 9.2, 8.5, 9.5]) == pytest.approx(-10.0 + 5.0 / 1.2, abs=1e-12)


def test_p1db_none_when_the_sweep_never_compresses_1_db():
    pin = [-30.0, -10.0, 0.0, 3.0]
    assert p1db_dbm(pin, [8.0, 8.0, 8.4, 8.99]) is None
    assert p1db_dbm(pin[::-1], [8.99, 8.4, 8.0, 8.0]) is None
    assert p1db_straddle(pin, [8.0, 8.0, 8.4, 8.99]) is None
    # a loss that falls does not compress
    assert p1db_dbm([-10.0, -5.0, 0.0], [8.0, 7.5, 8.75]) is None


@pytest.mark.parametrize(
    "pin, cl, message",
    [
        ([-30.0, -10.0, -10.0, 0.0], [8.0, 8.0, 8.5, 9.5], "rise strictly"),
        ([-30.0, -10.0, 0.0], [8.0, 8.5], "3 input powers but 2"),
        ([-30.0], [8.0], "at least 2"),
        ([-30.0, -10.0, 0.0], [8.0, float("nan"), 9.5], "NaN"),
    ],
)
def test_p1db_rejects_bad_sweep(pin, cl, message):
    with pytest.raises(ValueError, match=message):
        p1db_dbm(pin, cl)


# interpolate and model_card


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
        model_card("mixm", coefficients, VC)


def test_model_card_text():
    card = model_card("mixm", COEFFICIENTS, VC, (0.35, 0.9))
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
    assert values.pop("vsat") == 0.35
    assert values.pop("smoothness") == 0.9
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
        (dict(limiter=(-0.1, 1.0)), "vsat"),
        (dict(limiter=(0.35, 0.0)), "smoothness"),
        (dict(limiter=(0.35,)), "limiter"),
        (dict(vc=float("inf")), "vc"),
        (dict(vlo=0.0), "vlo"),
        (dict(r0=-50.0), "r0"),
    ],
)
def test_model_card_rejects_bad_values(kwargs, message):
    args = dict(name="mixm", coefficients=COEFFICIENTS, vc=VC)
    args.update(kwargs)
    with pytest.raises(ValueError, match=message):
        model_card(**args)


def test_vlo_is_4_dbm_into_50_ohm():
    assert power_dbm(VLO_4DBM, 50.0) == pytest.approx(4.0, abs=1e-12)


# the Verilog-A model in ngspice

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
    card = model_card("mixm", COEFFICIENTS, VC)
    biases = (VC, VC + 0.1, VC - 0.15)
    measured = run_model(tmp_path, osdi, card, [(18e9, PRF_SMALL, vb) for vb in biases])
    a0, a1, a2 = COEFFICIENTS[18e9]
    assert measured[0] == pytest.approx(a0, abs=0.05)
    for vb, loss in zip(biases, measured):
        u = vb - VC
        assert loss == pytest.approx(a0 + a1 * u + a2 * u * u, abs=0.05)


def test_model_loss_follows_a_quartic_and_holds_the_axis_ends(tmp_path, osdi):
    quartic = {f: (8.4, 2.0, 100.0, 150.0, 400.0) for f in FIT_FREQUENCIES}
    card = model_card("mixm", quartic, VC, axis=(VC - 0.2, VC + 0.2))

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
    card = model_card("mixm", COEFFICIENTS, VC)
    vb = VC + 0.1
    frequencies = (12e9, 15e9, 18e9, 5e9, 27e9)
    measured = dict(zip(frequencies, run_model(tmp_path, osdi, card, [(f, PRF_SMALL, vb) for f in frequencies])))
    assert measured[15e9] == pytest.approx((loss_db(COEFFICIENTS, 12e9, vb) + loss_db(COEFFICIENTS, 18e9, vb)) / 2, abs=0.05)
    assert measured[15e9] == pytest.approx((measured[12e9] + measured[18e9]) / 2, abs=0.05)
    # below 6 GHz the 6 GHz fit holds
    assert measured[5e9] == pytest.approx(loss_db({f: COEFFICIENTS[6e9] for f in FIT_FREQUENCIES}, 5e9, vb), abs=0.05)
    assert measured[27e9] == pytest.approx(loss_db(COEFFICIENTS, 27e9, vb), abs=0.05)


def test_model_compresses_as_its_limiter(tmp_path, osdi):
    p1db = rapp_p1db_dbm(*LIMITER)
    card = model_card("mixm", COEFFICIENTS, VC, LIMITER)
    small, large, beyond = run_model(tmp_path, osdi, card, [(18e9, PRF_SMALL, VC), (18e9, p1db, VC), (18e9, 0.0, VC)])
    assert small == pytest.approx(COEFFICIENTS[18e9][0], abs=0.05)
    assert large - small == pytest.approx(1.0, abs=0.05)
    assert beyond - small == pytest.approx(rapp_rise_db([0.0], *LIMITER)[0], abs=0.05)
