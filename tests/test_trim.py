"""ossel.trim: the production trim procedure, on captures and loss curves with known answers."""

import math

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from ossel.rawfile import Plot, RawFileError, write_raw
from ossel.tone import ToneError
from ossel.trim import (
    CODES,
    IF_HZ,
    PORT_OHMS,
    TRIM_RF_DBM,
    TRIM_RF_HZ,
    TrimError,
    best_bias,
    check_rising,
    if_power_dbm,
    loss_db,
    pick,
    rawfile_if_power_dbm,
    sweep,
    trim,
    trim_error,
)

# captures: the IF tone under the mixer's leftovers, sampled unevenly as a transient is

LO_HZ = TRIM_RF_HZ - IF_HZ  # 17 GHz
LEFT_17 = 0.2  # V, LO leftover at the IF port
LEFT_35 = 0.05  # V, LO + RF leftover
DC = 0.3  # V


def uneven_time(t_end=6e-9, per_35g_cycle=16, seed=11):
    """Steps drawn between 0.2 and 1.8 times the mean, like ngspice's."""
    rng = np.random.default_rng(seed)
    mean = 1.0 / 35e9 / per_35g_cycle
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, int(1.3 * t_end / mean)) * mean)))
    return np.append(t[t < t_end], t_end)


def capture(amplitude, t_end=6e-9, envelope=None, seed=11):
    """(time, v_if): a 1 GHz tone of peak `amplitude` (V), times envelope(t) if given."""
    t = uneven_time(t_end, seed=seed)
    a = amplitude * (envelope(t) if envelope else 1.0)
    v = (DC + a * np.cos(2 * np.pi * IF_HZ * t + 0.7)
         + LEFT_17 * np.cos(2 * np.pi * LO_HZ * t - 1.0)
         + LEFT_35 * np.cos(2 * np.pi * 35e9 * t + 0.3))
    return t, v


def dbm(amplitude, ohms=PORT_OHMS):
    return 10 * math.log10(amplitude ** 2 / (2 * ohms) / 1e-3)


def amplitude_for(power_dbm, ohms=PORT_OHMS):
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (power_dbm / 10))


A_IF = 2.7e-3  # V: -41.4 dBm, an 8.4 dB loss from -33 dBm


def test_known_tone_within_a_tenth_of_a_db():
    t, v = capture(A_IF)
    assert np.ptp(np.diff(t)) > 5 * np.diff(t).min()  # really uneven
    assert dbm(A_IF) == pytest.approx(-41.37, abs=0.01)  # 2.7 mV peak: 7.29e-8 W into 50 ohm
    got = if_power_dbm(t, v)
    assert got == pytest.approx(dbm(A_IF), abs=0.1)
    assert got == pytest.approx(dbm(A_IF), abs=0.02)  # with room to spare
    # a factor of 2 in amplitude is 6.02 dB, and two periods agree with one
    assert if_power_dbm(*capture(2 * A_IF)) - got == pytest.approx(6.02, abs=0.02)
    assert if_power_dbm(t, v, periods=2) == pytest.approx(dbm(A_IF), abs=0.02)
    # a 100 ohm load halves the power
    assert if_power_dbm(t, v, ohms=100.0) == pytest.approx(got - 10 * math.log10(2), abs=1e-9)
    # other sample times give the same answer
    for seed in (12, 13):
        assert if_power_dbm(*capture(A_IF, seed=seed)) == pytest.approx(dbm(A_IF), abs=0.02)


def test_capture_not_starting_at_zero():
    # a digitiser's clock starts anywhere; the window is still whole IF periods
    t, v = capture(A_IF)
    assert if_power_dbm(t + 0.37e-9, v) == pytest.approx(dbm(A_IF), abs=0.02)


def test_unsettled_capture_fails():
    # the IF still growing as 1 - exp(-t / 2 ns): about 0.4 dB between the last two periods
    growing = capture(A_IF, envelope=lambda t: 1 - np.exp(-t / 2e-9))
    with pytest.raises(TrimError, match="not settled: the 1 GHz tone moves by \\+0.[3-5]"):
        if_power_dbm(*growing)
    # settled with a 0.3 ns time constant: the last periods are within 1e-7 of the final value
    settled = capture(A_IF, envelope=lambda t: 1 - np.exp(-t / 0.3e-9))
    assert if_power_dbm(*settled) == pytest.approx(dbm(A_IF), abs=0.02)
    # a slow drift of 0.5 % a period (0.043 dB) passes 0.1 dB and fails 0.02 dB
    drifting = capture(A_IF, envelope=lambda t: 1 + 0.005 * t / 1e-9)
    if_power_dbm(*drifting)
    with pytest.raises(TrimError, match="not settled"):
        if_power_dbm(*drifting, settle_db=0.02)


def test_bad_captures_fail():
    t, v = capture(A_IF, t_end=1.5e-9)  # one whole period only, two are needed
    with pytest.raises(TrimError, match="cannot be measured: .*not the 2 asked for") as err:
        if_power_dbm(t, v)
    assert isinstance(err.value.__cause__, ToneError)
    t, v = capture(A_IF)
    bad = v.copy()
    bad[-10] = np.nan
    with pytest.raises(TrimError, match="NaN"):
        if_power_dbm(t, bad)
    with pytest.raises(TrimError, match="samples but the signal has"):
        if_power_dbm(t, v[:-1])
    for flat in (np.zeros_like(t), np.full_like(t, 0.3), v - capture(A_IF)[1]):
        with pytest.raises(TrimError, match="no 1 GHz tone"):
            if_power_dbm(t, flat)
    # the leftovers alone, with no IF: what leaks from them into 1 GHz (a few uV) is no steady tone
    with pytest.raises(TrimError, match="no 1 GHz tone|not settled"):
        if_power_dbm(*capture(0.0))


# rawfiles


@pytest.mark.parametrize(
    "name, reason",
    [
        ("rc_ascii_truncated.rawfile", "truncated"),
        ("rc_binary_truncated.rawfile", "truncated"),
        ("rc_ascii_garbled.rawfile", "garbled"),
        ("rc_binary_garbled.rawfile", "No. Variables: 5"),
    ],
)
def test_broken_rawfiles_fail(name, reason):
    path = CASES / name
    with pytest.raises(TrimError) as err:
        rawfile_if_power_dbm(path, "v(out)")
    assert str(err.value).startswith(f"{path}: ")
    assert reason in str(err.value)
    assert isinstance(err.value.__cause__, RawFileError)


def test_rawfile_missing_file_vector_or_periods(tmp_path):
    with pytest.raises(TrimError, match="missing.raw: cannot read"):
        rawfile_if_power_dbm(tmp_path / "missing.raw")
    good = CASES / "rc_binary.rawfile"
    with pytest.raises(TrimError, match="rc_binary.rawfile: no variable 'v\\(if\\)'.*v\\(in\\), v\\(out\\)"):
        rawfile_if_power_dbm(good)
    # its transient runs 1 ns: not the two whole periods the settling check needs
    with pytest.raises(TrimError, match="rc_binary.rawfile: v\\(out\\): .*not the 2 asked for"):
        rawfile_if_power_dbm(good, "v(out)")


# v(if) is half the sum of the sources: 2.7 mV of IF, 0.2 V at 17 GHz, 0.05 V at 35 GHz, 0.3 V DC
IF_DECK = """* IF-like capture for the trim tests, no kit models
V1 a 0 DC 0.6 SIN(0 5.4m 1G)
V2 b a DC 0 SIN(0 0.4 17G)
V3 c b DC 0 SIN(0 0.1 35G)
R1 c if 50
R2 if 0 50
.control
set num_threads=1
tran 2p 5n 0 2p
write if_capture.raw v(if)
.endc
.end
"""


@pytest.fixture(scope="module")
def if_rawfile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("if_capture")
    run_ngspice(folder, IF_DECK)
    return folder / "if_capture.raw"


def test_ngspice_rawfile_measured(if_rawfile):
    assert rawfile_if_power_dbm(if_rawfile) == pytest.approx(dbm(A_IF), abs=0.01)
    assert rawfile_if_power_dbm(if_rawfile, periods=2) == pytest.approx(dbm(A_IF), abs=0.01)
    # a path is a record: every code sees the same capture, so the tie goes to 1000
    result = trim(lambda code: if_rawfile)
    assert result.code == 8 and result.bits == "1000"
    assert result.loss_db == pytest.approx(TRIM_RF_DBM - dbm(A_IF), abs=0.01)
    assert loss_db(str(if_rawfile)) == pytest.approx(8.37, abs=0.01)


def test_ngspice_rawfile_cut_or_garbled(if_rawfile, tmp_path):
    blob = if_rawfile.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) // 2])
    with pytest.raises(TrimError, match=f"^{cut}: .*truncated"):
        rawfile_if_power_dbm(cut)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Variables: 2", b"No. Variables: 3", 1))
    with pytest.raises(TrimError, match=f"^{garbled}: .*No. Variables: 3 but lists 2"):
        rawfile_if_power_dbm(garbled)
    # a sweep names the code whose record failed
    with pytest.raises(TrimError, match=f"^code 0 \\(0000\\): {cut}: "):
        sweep(lambda code: cut)


def test_written_rawfiles_as_records(tmp_path):
    # one capture a code, 0.1 dB less IF at every code away from 0110
    paths = {}
    for code in CODES:
        t, v = capture(amplitude_for(dbm(A_IF) - 0.1 * abs(code - 6)))
        paths[code] = tmp_path / f"code_{code:04b}.raw"
        write_raw(paths[code], Plot.from_arrays("Transient Analysis", {"time": t, "v(if)": v}))
    result = trim(paths.__getitem__)
    assert result.code == 6
    assert result.losses[9] - result.losses[6] == pytest.approx(0.3, abs=0.01)


# the pick


def shuffled(losses, seed):
    items = list(losses.items())
    np.random.default_rng(seed).shuffle(items)
    return items


def test_pick_in_any_order():
    losses = {c: 8.0 + 0.03 * (c - 5) ** 2 for c in CODES}  # least at 0101
    assert pick(losses) == 5
    assert pick(dict(reversed(list(losses.items())))) == 5
    for seed in range(30):
        assert pick(shuffled(losses, seed)) == 5
        assert pick(dict(shuffled(losses, seed))) == 5
    # two close unequal losses, given in both orders
    flat = {c: 9.0 for c in CODES}
    for order in (CODES, CODES[::-1]):
        assert pick({c: {3: 7.2, 12: 7.1}.get(c, 9.0) for c in order}) == 12
        assert pick([(c, {3: 7.1, 12: 7.2}.get(c, 9.0)) for c in order]) == 3
    assert pick(flat) == 8


@pytest.mark.parametrize(
    "tied, winner",
    [
        ((6, 10), 6),  # both 2 from 1000: the lower
        ((7, 12), 7),  # 1 from 1000 against 4
        ((0, 15), 15),  # 8 from 1000 against 7
        ((2, 8, 14), 8),
    ],
)
def test_ties_pick_the_same_code_in_any_order(tied, winner):
    losses = {c: (7.0 if c in tied else 9.0) for c in CODES}
    for seed in range(20):
        assert pick(shuffled(losses, seed)) == winner


def test_pick_refuses_bad_tables():
    full = {c: 8.0 + 0.01 * c for c in CODES}
    with pytest.raises(TrimError, match="codes missing: 11 \\(1011\\)$"):
        pick({c: v for c, v in full.items() if c != 11})
    with pytest.raises(TrimError, match="codes missing: 0 \\(0000\\), 15 \\(1111\\)"):
        pick({c: v for c, v in full.items() if c not in (0, 15)})
    with pytest.raises(TrimError, match="code 4 \\(0100\\) is given twice"):
        pick(list(full.items()) + [(4, 7.0)])
    with pytest.raises(TrimError, match="code 16 is not a trim code"):
        pick({**full, 16: 7.0})
    with pytest.raises(TrimError, match="code -1 is not a trim code"):
        pick({**full, -1: 7.0})
    with pytest.raises(TrimError, match="code True is not a trim code"):
        pick([(True, 7.0)] + list(full.items()))
    with pytest.raises(TrimError, match="the loss of code 9 \\(1001\\) must be a finite number, not nan"):
        pick({**full, 9: math.nan})
    with pytest.raises(TrimError, match="loss of code 2"):
        pick({**full, 2: "7.0"})
    with pytest.raises(TrimError, match="codes missing"):
        pick({})
    with pytest.raises(TrimError, match="pairs"):
        pick([(1, 2.0, 3.0)])


# the sweep


def test_sweep_asks_for_every_code_once():
    asked = []

    def source(code):
        asked.append(code)
        return TRIM_RF_DBM - (8.0 + 0.1 * code)  # a power meter's reading, dBm

    losses = sweep(source)
    assert asked == list(CODES)
    assert list(losses) == list(CODES)
    assert losses[0] == pytest.approx(8.0) and losses[15] == pytest.approx(9.5)  # loss = RF - IF
    asked.clear()
    order = [5, 0, 15, 3, 8, 1, 14, 2, 13, 4, 12, 6, 11, 7, 10, 9]
    assert trim(source, codes=order).code == 0
    assert asked == order and list(trim(source).losses) == list(CODES)
    # a different RF level moves every loss by the same amount
    assert sweep(source, rf_dbm=-30.0)[4] == pytest.approx(losses[4] + 3.0)


def test_sweep_refuses_bad_code_lists_before_stepping():
    asked = []

    def source(code):
        asked.append(code)
        return -41.0

    with pytest.raises(TrimError, match="codes missing: 15 \\(1111\\)"):
        sweep(source, codes=range(15))
    with pytest.raises(TrimError, match="code 3 \\(0011\\) is given twice"):
        sweep(source, codes=list(CODES) + [3])
    with pytest.raises(TrimError, match="code 16 is not a trim code"):
        sweep(source, codes=range(17))
    with pytest.raises(TrimError, match="RF power must be a finite number"):
        sweep(source, rf_dbm=math.nan)
    assert asked == []


@pytest.mark.parametrize(
    "record, fragment",
    [
        (math.nan, "the IF power reading is nan"),
        (-math.inf, "the IF power reading is -inf"),
        (None, "a record must be"),
        (True, "a record must be"),
        ((1.0, 2.0, 3.0), "a record must be"),
    ],
)
def test_sweep_fails_on_a_bad_record(record, fragment):
    def source(code):
        return record if code == 6 else -41.0

    with pytest.raises(TrimError, match=f"^code 6 \\(0110\\): {fragment}"):
        sweep(source)


def test_sweep_fails_on_an_unsettled_capture():
    growing = capture(A_IF, envelope=lambda t: 1 - np.exp(-t / 2e-9))

    def source(code):
        return growing if code == 3 else capture(A_IF)

    with pytest.raises(TrimError, match="^code 3 \\(0011\\): the IF capture is not settled"):
        trim(source)


# known loss curves: the pick, the best continuous bias and the error after trim

VB = [0.450 + 0.021 * k for k in CODES]  # 0.450 to 0.765 V
AXIS = (0.350, 0.865)  # 100 mV beyond both ends of the code range
GRID_CALLS = 104  # (0.865 - 0.350) / 0.005 = 103 steps, both ends included


def parabola(centre, curvature=150.0):
    return lambda vb: 8.0 + curvature * (vb - centre) ** 2


def meter(loss_of_vb):
    """A tester's power meter: the IF power in dBm at each code."""
    return lambda code: TRIM_RF_DBM - loss_of_vb(VB[code])


class Counted:
    """loss_at that records the biases it is asked for."""

    def __init__(self, loss_of_vb):
        self.loss_of_vb = loss_of_vb
        self.asked = []

    def __call__(self, vb):
        self.asked.append(vb)
        return self.loss_of_vb(vb)


def test_curve_with_its_minimum_inside_the_code_range():
    # loss = 8 + 150 (vb - 0.600)^2. Near 0.600 V:
    #   code 6 (0110) at 0.576 V: 150 * 0.024^2 = 0.0864 dB -> 8.0864 dB
    #   code 7 (0111) at 0.597 V: 150 * 0.003^2 = 0.00135 dB -> 8.00135 dB, the least
    #   code 8 (1000) at 0.618 V: 150 * 0.018^2 = 0.0486 dB -> 8.0486 dB
    # best continuous bias 0.600 V at 8 dB, 265 mV from the axis ends; error after trim
    # 8.00135 - 8 = 0.00135 dB, before trim (code 1000) 0.0486 dB.
    loss = parabola(0.600)
    check_rising(VB)
    result = trim(meter(loss))
    assert result.code == 7 and result.bits == "0111"
    assert result.loss_db == pytest.approx(8.00135, abs=1e-9)
    loss_at = Counted(loss)
    vb, best, at_edge = best_bias(loss_at, *AXIS)
    assert vb == pytest.approx(0.600, abs=1e-4) and best == pytest.approx(8.0, abs=2e-6)
    assert not at_edge
    assert trim_error(result.losses, result.code, best) == pytest.approx(0.00135, abs=2e-6)
    assert trim_error(result.losses, 8, best) == pytest.approx(0.0486, abs=2e-6)
    # calls counted: the grid, then at most 12 for the search, none twice
    assert len(loss_at.asked) == len(set(loss_at.asked)) <= GRID_CALLS + 12
    assert loss_at.asked[:GRID_CALLS] == pytest.approx(np.linspace(*AXIS, GRID_CALLS), abs=1e-12)


def test_curve_with_its_minimum_between_grid_points():
    # the minimum at 0.6023 V lies 2.3 mV past the grid point 0.600: only the search finds it
    vb, best, at_edge = best_bias(parabola(0.6023), *AXIS)
    assert vb == pytest.approx(0.6023, abs=1e-4) and abs(vb - 0.600) > 1e-3
    assert best == pytest.approx(8.0, abs=2e-6) and not at_edge
    # a curve with two dips: the grid finds the deeper one whatever the search's start
    two = lambda v: min(8.5 + 200 * (v - 0.45) ** 2, 8.0 + 200 * (v - 0.75) ** 2)
    assert best_bias(two, *AXIS).vb == pytest.approx(0.75, abs=1e-4)


def test_curve_with_its_minimum_above_the_code_range():
    # loss = 8 + 150 (vb - 0.840)^2: the minimum lies 75 mV above code 15 (0.765 V)
    #   code 14 (1110) at 0.744 V: 150 * 0.096^2 = 1.3824 dB -> 9.3824 dB
    #   code 15 (1111) at 0.765 V: 150 * 0.075^2 = 0.84375 dB -> 8.84375 dB, the least
    # best continuous bias 0.840 V at 8 dB, 25 mV inside the axis end 0.865: a value is given,
    # and the error after trim, 0.84375 dB, misses 0.5 dB.
    loss = parabola(0.840)
    result = trim(meter(loss))
    assert result.code == 15
    assert result.loss_db == pytest.approx(8.84375, abs=1e-9)
    vb, best, at_edge = best_bias(loss, *AXIS)
    assert vb == pytest.approx(0.840, abs=1e-4) and not at_edge
    assert trim_error(result.losses, result.code, best) == pytest.approx(0.84375, abs=2e-6)


@pytest.mark.parametrize(
    "centre, vb_best, at_edge",
    [
        (0.860, 0.860, True),  # 5 mV from the top of the axis
        (0.857, 0.857, True),  # 8 mV
        (0.853, 0.853, False),  # 12 mV: a value is given
        (0.950, 0.865, True),  # past the axis: the best is the axis end itself
        (0.300, 0.350, True),  # below the axis
        (0.356, 0.356, True),  # 6 mV above the bottom
    ],
)
def test_best_bias_at_the_edge_of_the_axis(centre, vb_best, at_edge):
    got = best_bias(parabola(centre), *AXIS)
    assert got.vb == pytest.approx(vb_best, abs=1e-4)
    assert got.at_edge is at_edge
    # past the axis the least loss is at its end: 8 + 150 * 0.085^2 = 9.08375 dB for 0.950 V
    if centre == 0.950:
        assert got.loss == pytest.approx(9.08375, abs=1e-9)


def test_same_measurement_on_both_sides():
    # the bench's way: every loss, at a code and at a trial bias, from a capture read by loss_db
    loss = parabola(0.600)

    def run(vb):
        return capture(amplitude_for(TRIM_RF_DBM - loss(vb)))

    result = trim(lambda code: run(VB[code]))
    assert result.code == 7
    vb, best, at_edge = best_bias(lambda v: loss_db(run(v)), *AXIS)
    assert vb == pytest.approx(0.600, abs=1e-3) and not at_edge
    assert trim_error(result.losses, result.code, best) == pytest.approx(0.00135, abs=2e-4)


def test_best_bias_refuses_bad_input():
    with pytest.raises(TrimError, match="loss at VB = 0.4 V is nan"):
        best_bias(lambda v: math.nan if v > 0.399 else 8.0, 0.35, 0.45)
    with pytest.raises(TrimError, match="empty or reversed"):
        best_bias(parabola(0.6), 0.8, 0.4)
    with pytest.raises(TrimError, match="step"):
        best_bias(parabola(0.6), 0.4, 0.8, step=0.0)
    with pytest.raises(TrimError, match="hi must be a finite number"):
        best_bias(parabola(0.6), 0.4, math.inf)


def test_trim_error_needs_the_code_and_numbers():
    losses = {7: 8.2}
    assert trim_error(losses, 7, 8.0) == pytest.approx(0.2)
    with pytest.raises(TrimError, match="code 8 \\(1000\\) has no loss"):
        trim_error(losses, 8, 8.0)
    with pytest.raises(TrimError, match="best loss"):
        trim_error(losses, 7, math.nan)


# code voltages


def test_check_rising():
    assert check_rising(VB) is None
    flat = list(VB)
    flat[5] = flat[4]  # a failed operating point leaves the previous voltage
    with pytest.raises(TrimError, match="^code 5 \\(0101\\) at 0.534 V does not rise above code 4 \\(0100\\)"):
        check_rising(flat)
    fall = list(VB)
    fall[9], fall[10] = fall[10], fall[9]
    with pytest.raises(TrimError, match="^code 10 \\(1010\\)"):
        check_rising(fall)
    with pytest.raises(TrimError, match="^15 code voltages, not 16"):
        check_rising(VB[:15])
    with pytest.raises(TrimError, match="^17 code voltages"):
        check_rising(VB + [0.9])
    with pytest.raises(TrimError, match="voltage of code 3 \\(0011\\)"):
        check_rising(VB[:3] + [math.nan] + VB[4:])
    # the ladder's 8-unit segment shorted: codes 1000 to 1111 fall back to the voltages of 0000 to 0111
    short = VB[:8] + [v - 0.168 for v in VB[8:]]
    with pytest.raises(TrimError, match="^code 8 \\(1000\\)"):
        check_rising(short)
