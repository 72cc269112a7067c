"""ossel.rawfile against committed cases and against ngspice run here."""

import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from ossel.rawfile import Plot, RawFileError, parse_raw, read_plot, read_raw, write_raw
from ossel.tone import last_periods, port_power, tone_amplitude

R, C = 1e3, 1e-12  # the RC of tests/cases/rc.cir and of the decks below


def h_rc(f):
    """v(out)/v(in) of the RC low-pass."""
    return 1.0 / (1.0 + 2j * math.pi * f * R * C)


def check_rc_plots(plots, tran_points=None):
    """The op/tran/ac plots of the RC deck hold the right numbers."""
    assert [p.plotname for p in plots] == ["Operating Point", "Transient Analysis", "AC Analysis"]
    op, tran, ac = plots
    assert op.names == ["v(in)", "v(out)", "i(v1)"]
    assert tran.names == ["time", "v(in)", "v(out)", "i(v1)"]
    assert ac.names == ["frequency", "v(in)", "v(out)", "i(v1)"]
    assert tran.types == ["time", "voltage", "voltage", "current"]
    assert not op.is_complex and not tran.is_complex and ac.is_complex
    assert op.data.dtype == np.float64 and ac.data.dtype == np.complex128
    # operating point: 0.5 V DC through R into an open C
    assert op.npoints == 1
    assert op["v(in)"][0] == pytest.approx(0.5, abs=1e-12)
    assert op["v(out)"][0] == pytest.approx(0.5, abs=1e-9)
    assert op["i(v1)"][0] == pytest.approx(0.0, abs=1e-12)
    # transient: v(in) is exactly the SIN source at every time point
    t = tran.scale
    assert tran.scale_name == "time"
    if tran_points is not None:
        assert tran.npoints == tran_points
    assert t[0] == 0.0 and np.all(np.diff(t) > 0)
    np.testing.assert_allclose(tran["v(in)"], np.sin(2 * np.pi * 1e9 * t), atol=1e-9)
    # KCL: the source current is minus the resistor current
    np.testing.assert_allclose(-tran["i(v1)"], (tran["v(in)"] - tran["v(out)"]) / R, atol=1e-12)
    # ac: v(out)/v(in) = 1/(1 + j w R C)
    f = ac["frequency"].real
    assert np.all(ac["frequency"].imag == 0)
    np.testing.assert_allclose(ac["v(in)"], 1.0, atol=1e-12)
    np.testing.assert_allclose(ac["v(out)"], h_rc(f), rtol=1e-9)
    np.testing.assert_allclose(-ac["i(v1)"], (1 - h_rc(f)) / R, rtol=1e-9)


# committed cases, made by tests/cases/make_cases.py with ngspice 45


def test_case_ascii_and_binary_read():
    a = read_raw(CASES / "rc_ascii.rawfile")
    b = read_raw(CASES / "rc_binary.rawfile")
    check_rc_plots(a, tran_points=30)
    check_rc_plots(b, tran_points=30)
    assert a[2].npoints == b[2].npoints == 5
    for pa, pb in zip(a, b):
        assert pa.names == pb.names
        np.testing.assert_allclose(pa.data, pb.data, rtol=1e-14, atol=1e-300)
        assert pa.title == pb.title == "* ossel rawfile test case: rc low-pass, no kit models"
        assert pa.command.startswith("ngspice-45")


@pytest.mark.parametrize(
    "name, fragments",
    [
        ("rc_ascii_truncated.rawfile", ["plot 2 (Transient Analysis)", "17 complete points of the 30", "truncated"]),
        ("rc_binary_truncated.rawfile", ["plot 3 (AC Analysis)", "binary block cut short", "needs 320 bytes", "has 220", "truncated"]),
        ("rc_ascii_garbled.rawfile", ["plot 2 (Transient Analysis)", "line 56", "'garbage' is not a number"]),
        ("rc_binary_garbled.rawfile", ["plot 2 (Transient Analysis)", "No. Variables: 5 but lists 4"]),
    ],
)
def test_case_broken_copies_raise(name, fragments):
    with pytest.raises(RawFileError) as err:
        read_raw(CASES / name)
    message = str(err.value)
    assert name in message  # names the file
    for fragment in fragments:
        assert fragment in message, message


@pytest.mark.parametrize("name", ["rc_ascii.rawfile", "rc_binary.rawfile"])
def test_every_cut_raises_or_keeps_only_whole_plots(name, tmp_path):
    """Cut the file at every byte: either RawFileError, or (a cut that falls
    exactly between two plots, or in the final newlines) the whole plots
    before the cut, bit for bit.  Never a part of a plot."""
    blob = (CASES / name).read_bytes()
    full = read_raw(CASES / name)
    accepted = 0
    for cut in range(len(blob)):
        try:
            plots = parse_raw(blob[:cut], f"cut-{cut}.raw")
        except RawFileError as e:
            assert str(e).startswith(f"cut-{cut}.raw: ")
            continue
        accepted += 1
        assert 1 <= len(plots) <= len(full), cut
        for got, want in zip(plots, full):
            assert got.names == want.names and got.npoints == want.npoints, cut
            assert np.array_equal(got.data, want.data), cut
    assert accepted < 10  # only cuts at plot boundaries and trailing newlines pass


def _edit(tmp_path, name, old, new, after=None):
    """A copy of a case with the first `old` after `after` replaced by `new`."""
    blob = (CASES / name).read_bytes()
    start = blob.index(after) if after else 0
    i = blob.index(old, start)
    blob = blob[:i] + new + blob[i + len(old):]
    path = tmp_path / ("edited_" + name)
    path.write_bytes(blob)
    return path


TRAN = b"Plotname: Transient Analysis"


@pytest.mark.parametrize("name", ["rc_ascii.rawfile", "rc_binary.rawfile"])
@pytest.mark.parametrize(
    "old, new, fragment",
    [
        (b"No. Variables: 4", b"No. Variables: 3", "more variables listed than No. Variables: 3"),
        (b"No. Variables: 4", b"No. Variables: 5", "No. Variables: 5 but lists 4"),
        (b"No. Variables: 4", b"No. Variables: four", "'four' is not an integer"),
        (b"No. Points: 30", b"No. Points: 31", ""),
        (b"No. Points: 30", b"No. Points: 29", ""),
        (b"No. Points: 30", b"No. Points: 0", "No. Points: 0"),
        (b"No. Points: 30\n", b"", "no 'No. Points:' line"),
        (b"Flags: real", b"Flags: complex", ""),
        (b"Flags: real", b"Flags: weird", "unsupported Flags: weird"),
        (b"Flags: real", b"Flags real", "unparseable header line"),
        (b"\t2\tv(out)\tvoltage", b"\t7\tv(out)\tvoltage", "variable index '7', expected 2"),
        (b"\t2\tv(out)\tvoltage", b"\t2\tv(out)", "should be '<index> <name> <type>'"),
        (b"Variables:\n", b"", "no 'Variables:' line before"),
    ],
)
def test_garbled_headers_raise(tmp_path, name, old, new, fragment):
    path = _edit(tmp_path, name, old, new, after=TRAN)
    with pytest.raises(RawFileError) as err:
        read_raw(path)
    assert str(path) in str(err.value)
    assert fragment in str(err.value), str(err.value)


@pytest.mark.parametrize("name", ["rc_ascii.rawfile", "rc_binary.rawfile"])
def test_plot_not_starting_with_title_raises(tmp_path, name):
    path = _edit(tmp_path, name, b"Title: ", b"Titel: ")
    with pytest.raises(RawFileError, match="plot 1: line 1: a plot must start with 'Title:'"):
        read_raw(path)


def test_missing_values_section_raises(tmp_path):
    blob = (CASES / "rc_ascii.rawfile").read_bytes()
    path = tmp_path / "no_values.raw"
    path.write_bytes(blob.replace(b"Values:\n", b"", 1))
    with pytest.raises(RawFileError, match="should be '<index> <name> <type>'|more variables"):
        read_raw(path)
    blob = (CASES / "rc_binary.rawfile").read_bytes()
    path.write_bytes(blob.replace(b"Binary:\n", b"", 1))
    with pytest.raises(RawFileError, match="binary bytes where a header line was expected"):
        read_raw(path)
    header_only = blob[: blob.index(b"Binary:")]
    path.write_bytes(header_only)
    with pytest.raises(RawFileError, match="ends before the Values:/Binary: section"):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_ascii.rawfile", "rc_binary.rawfile"])
def test_repeated_header_lines(tmp_path, name):
    """Command: and Option: lines may repeat; Plotname: may not."""
    path = _edit(tmp_path, name, b"No. Points: 30\n", b"No. Points: 30\nCommand: two\nOption: a=1\nOption: b=2\n", after=TRAN)
    tran = read_plot(path, "transient")
    assert tran.command.endswith("\ntwo")
    assert tran.header["option"] == "a=1\nb=2"
    path = _edit(tmp_path, name, b"No. Points: 30\n", b"No. Points: 30\nPlotname: again\n", after=TRAN)
    with pytest.raises(RawFileError, match="Plotname: given twice"):
        read_raw(path)


@pytest.mark.parametrize("points", [b"29", b"31"])
def test_binary_wrong_point_count_raises(tmp_path, points):
    path = _edit(tmp_path, "rc_binary.rawfile", b"No. Points: 30", b"No. Points: " + points, after=TRAN)
    with pytest.raises(RawFileError, match="plot 2 .* unexpected bytes after the last point"):
        read_raw(path)


@pytest.mark.parametrize(
    "old, new, fragment",
    [
        (b"\n 5\t", b"\n 6\t", "point index '6', expected 5"),
        (b"\n 5\t1.6", b"\n 5\tx1.6", "is not a number"),
        (b"\n 5\t1.6", b"\n 5\t1_6", "'_'"),
        (b"\n 5\t", b"\n 5\t1.0\n\t", "more than No. Points"),
    ],
)
def test_garbled_ascii_values_raise(tmp_path, old, new, fragment):
    path = _edit(tmp_path, "rc_ascii.rawfile", old, new, after=TRAN)
    with pytest.raises(RawFileError) as err:
        read_raw(path)
    assert fragment in str(err.value), str(err.value)


def test_garbled_complex_ascii_raises(tmp_path):
    blob = (CASES / "rc_ascii.rawfile").read_bytes()
    ac = blob.index(b"Plotname: AC Analysis")
    m = re.compile(rb"\t(-?[0-9.e+-]+),(-?[0-9.e+-]+)\n").search(blob, ac + 300)
    path = tmp_path / "complex.raw"
    path.write_bytes(blob[: m.start()] + b"\t" + m.group(1) + b";" + m.group(2) + b"\n" + blob[m.end():])
    with pytest.raises(RawFileError, match="is not 're,im'"):
        read_raw(path)


def test_trailing_garbage_and_empty_raise(tmp_path):
    path = tmp_path / "x.raw"
    for name in ("rc_ascii.rawfile", "rc_binary.rawfile"):
        path.write_bytes((CASES / name).read_bytes() + b"junk\n")
        with pytest.raises(RawFileError):
            read_raw(path)
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty file"):
        read_raw(path)
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "missing.raw")
    path.write_bytes(b"\x00\x01\x02 not a rawfile")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_read_plot_and_lookup():
    tran = read_plot(CASES / "rc_binary.rawfile", "transient")
    assert tran.plotname == "Transient Analysis"
    assert "V(OUT)" in tran and "v(nowhere)" not in tran
    assert np.array_equal(tran["V(OUT)"], tran["v(out)"])
    with pytest.raises(KeyError, match="v\\(in\\), v\\(out\\)"):
        tran["v(nowhere)"]
    assert read_plot(CASES / "rc_ascii.rawfile", "AC Analysis").is_complex
    with pytest.raises(RawFileError, match="holds 3 plots"):
        read_plot(CASES / "rc_ascii.rawfile")
    with pytest.raises(RawFileError, match="no plot named 'noise'"):
        read_plot(CASES / "rc_ascii.rawfile", "noise")


@pytest.mark.parametrize("binary", [True, False])
def test_write_read_round_trip(tmp_path, binary):
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(1e-13, 1e-12, 50))
    real = Plot.from_arrays("Transient Analysis", {"time": t, "v(if)": rng.normal(size=50), "i(vlo)": rng.normal(size=50) * 1e-3})
    f = np.linspace(1e9, 3e10, 9)
    cplx = Plot.from_arrays("AC Analysis", {"frequency": f.astype(complex), "v(rf)": rng.normal(size=9) + 1j * rng.normal(size=9)})
    path = tmp_path / "rt.raw"
    write_raw(path, [real, cplx], binary=binary)
    write_raw(path, real, binary=binary, append=True)  # as set appendwrite does
    got = read_raw(path)
    assert [p.plotname for p in got] == ["Transient Analysis", "AC Analysis", "Transient Analysis"]
    assert got[0].names == ["time", "v(if)", "i(vlo)"]
    assert got[0].types == ["time", "voltage", "current"]
    for g, w in zip(got, [real, cplx, real]):
        assert g.is_complex == w.is_complex
        np.testing.assert_allclose(g.data, w.data, rtol=0 if binary else 2e-15, atol=0)


# ngspice run here


RC_DECK = """* ossel rawfile check
V1 in 0 DC 0.5 AC 1 SIN(0 1 1G)
R1 in out 1k
C1 out 0 1p
.control
op
tran 10p 30n 0 10p
ac dec 5 1e8 1e11
set filetype=ascii
write multi_ascii.raw op1.all tran1.all ac1.all
set filetype=binary
write multi_binary.raw op1.all tran1.all ac1.all
setplot ac1
set filetype=ascii
write append_ascii.raw frequency v(out)
set appendwrite
setplot tran1
write append_ascii.raw time v(out) i(v1)
.endc
.end
"""

R_DECK = """* ossel rawfile check, -r
V1 in 0 DC 0.5 AC 1 SIN(0 1 1G)
R1 in out 1k
C1 out 0 1p
.tran 10p 5n 0 10p
.ac dec 5 1e8 1e11
.dc V1 0 1 0.25
.end
"""


@pytest.fixture(scope="module")
def ngspice_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    run_ngspice(folder, RC_DECK)
    run_ngspice(folder, R_DECK, name="r.cir", rawfile=folder / "r_mode.raw")
    return folder


def test_ngspice_is_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_ngspice_ascii_and_binary(ngspice_files):
    a = read_raw(ngspice_files / "multi_ascii.raw")
    b = read_raw(ngspice_files / "multi_binary.raw")
    check_rc_plots(a)
    check_rc_plots(b)
    assert (ngspice_files / "multi_ascii.raw").read_bytes().count(b"\nValues:\n") == 3
    assert (ngspice_files / "multi_binary.raw").read_bytes().count(b"\nBinary:\n") == 3
    for pa, pb in zip(a, b):
        assert pa.names == pb.names and pa.npoints == pb.npoints
        np.testing.assert_allclose(pa.data, pb.data, rtol=1e-14, atol=1e-300)
    assert a[1].npoints > 3000  # 10 ps max step over 30 ns


def test_ngspice_appendwrite(ngspice_files):
    ac, tran = read_raw(ngspice_files / "append_ascii.raw")
    assert ac.plotname == "AC Analysis" and ac.names == ["frequency", "v(out)"]
    assert tran.plotname == "Transient Analysis" and tran.names == ["time", "v(out)", "i(v1)"]
    np.testing.assert_allclose(ac["v(out)"], h_rc(ac["frequency"].real), rtol=1e-9)
    full = read_plot(ngspice_files / "multi_binary.raw", "transient")
    np.testing.assert_allclose(tran["v(out)"], full["v(out)"], rtol=1e-14, atol=1e-300)


def test_ngspice_r_mode(ngspice_files):
    plots = read_raw(ngspice_files / "r_mode.raw")
    names = sorted(p.plotname for p in plots)
    assert names == ["AC Analysis", "DC transfer characteristic", "Transient Analysis"]
    dc = read_plot(ngspice_files / "r_mode.raw", "dc transfer")
    assert dc.names == ["v(v-sweep)", "v(in)", "v(out)", "i(v1)"]
    np.testing.assert_allclose(dc.scale, [0, 0.25, 0.5, 0.75, 1.0], atol=1e-12)
    np.testing.assert_allclose(dc["v(out)"], dc.scale, atol=1e-9)
    ac = read_plot(ngspice_files / "r_mode.raw", "ac")
    np.testing.assert_allclose(ac["v(out)"], h_rc(ac.scale.real), rtol=1e-9)


def test_ngspice_transient_tone(ngspice_files):
    """End to end: the 1 GHz tone through the RC, measured on ngspice's own
    uneven time steps, matches the RC's transfer function and the power the
    source delivers into it."""
    tran = read_plot(ngspice_files / "multi_binary.raw", "transient")
    t = tran["time"]
    assert np.ptp(np.diff(t)) > 0  # ngspice's steps are uneven
    start, stop = last_periods(t, 5)
    assert (start, stop) == pytest.approx((25e-9, 30e-9), abs=1e-18)
    vin = tone_amplitude(t, tran["v(in)"], 1e9, start, stop)
    vout = tone_amplitude(t, tran["v(out)"], 1e9, start, stop)
    i_in = -tone_amplitude(t, tran["i(v1)"], 1e9, start, stop)  # into the RC
    assert abs(vin - np.exp(-0.5j * np.pi)) < 1e-6  # sin = cos(wt - 90 deg)
    h = vout / vin
    assert 20 * math.log10(abs(h) / abs(h_rc(1e9))) == pytest.approx(0, abs=0.01)
    assert math.degrees(np.angle(h / h_rc(1e9))) == pytest.approx(0, abs=0.5)
    y = 1.0 / (R + 1.0 / (2j * math.pi * 1e9 * C))
    p_expected = 0.5 * abs(vin) ** 2 * y.real
    assert port_power(vin, i_in) == pytest.approx(p_expected, rel=1e-3)
