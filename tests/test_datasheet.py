import importlib.util
import itertools
import shutil
import struct

import pytest

from conftest import CASES, ROOT

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
ds = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(ds)

# a made-up run, written by tests/cases/datasheet/make_cases.py
CASE = CASES / "datasheet"
CONFIG = CASE / "signoff" / "ossel_mixer.toml"
PENDING = CASE / "signoff" / "pending"
RUN = CASE / "run"
LO = CASE / "lo" / "case_lo_drive.sim.lo_drive"
CORNERS = ("tt", "slow", "fast")

LOG = """\
Note: No compatibility mode selected!
Circuit: * conversion at tt
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Total DRAM available = 31.2 GiB.
cl_6g_db = 7.59004
tran1.cl_12g_db = 8.78484
iavg                =  1.25e-05 from=  1.000e-09 to=  7.000e-09
CL_18G_DB = 8.42392e+00
stack = 8388608 bytes.
Warning: v(if) has no value at the start
cl_flat = -1.5
"""


# printed figures

def test_figure_lines_are_read_and_chatter_ignored():
    found = ds.parse_figures(LOG, "case.log")
    assert found == {"cl_6g_db": [7.59004], "cl_12g_db": [8.78484], "iavg": [1.25e-05],
                     "cl_18g_db": [8.42392], "cl_flat": [-1.5]}


@pytest.mark.parametrize("line", ["cl_db = abc", "cl_db = failed", "cl_db = nan", "cl_db = 8.4dB", "cl_db ="])
def test_a_garbled_figure_line_fails(line):
    with pytest.raises(ds.DatasheetError, match=r"case.log, line 6: figure cl_db is not a number"):
        ds.parse_figures(LOG.replace("tran1.cl_12g_db = 8.78484", line), "case.log")


def test_a_missing_figure_fails_with_its_name_and_file(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(LOG)
    figures = ds.Figures.read(log)
    assert figures.get("cl_6g_db") == 7.59004
    with pytest.raises(ds.DatasheetError, match=r"post.log: figure cl_24g_db is missing"):
        figures.get("cl_24g_db")
    with pytest.raises(ds.DatasheetError, match=r"missing.log is missing"):
        ds.Figures.read(tmp_path / "missing.log")


def test_a_figure_printed_twice_with_two_values_fails():
    figures = ds.Figures(ds.parse_figures("a = 1\na = 1\nb = 1\nb = 2\n", "x.log"), "x.log")
    assert figures.get("a") == 1.0
    with pytest.raises(ds.DatasheetError, match="b is printed 2 times with different values"):
        figures.get("b")


def test_a_series_with_a_gap_fails():
    figures = ds.Figures(ds.parse_figures("s0_db = 1\ns1_db = 2\ns3_db = 4\n", "x.log"), "x.log")
    assert list(figures.series(lambda k: f"s{k}_db", 2)) == [1.0, 2.0]
    with pytest.raises(ds.DatasheetError, match="figure s2_db is missing"):
        figures.series(lambda k: f"s{k}_db")


# worst and where

TINY_LIMITS = """\
kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"
[[spec]]
name = "loss"
figure = "b.cl_db"
max = 12
unit = "dB"
[[spec]]
name = "iso"
figure = "b.iso_db"
min = 15
unit = "dB"
[[spec]]
name = "band"
figure = "b.off_mv"
min = -40
max = 40
unit = "mV"
[[spec]]
name = "tie"
figure = "b.tie_db"
max = 1
unit = "dB"
[[spec]]
name = "open_row"
figure = "b.x_db"
max = 1
unit = "dB"
[[spec]]
name = "idle"
figure = "b.y_db"
max = 1
unit = "dB"
stretch = true
"""

TINY_VALUES = [
    "loss,tt,8.4,dB,configured", "loss,slow,9.2,dB,configured", "loss,fast,8.9,dB,configured",
    "iso,tt,20.6,dB,configured", "iso,slow,21.0,dB,configured", "iso,fast,20.1,dB,configured",
    "band,tt,-2,mV,configured", "band,slow,39,mV,configured", "band,fast,-41,mV,configured",
    "tie,tt sample 2,0.3,dB,configured", "tie,tt sample 1,0.3,dB,configured", "tie,tt,0.1,dB,configured",
]


def tiny_config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tiny.limits.toml").write_text(TINY_LIMITS)
    (tmp_path / "signoff" / "tiny.toml").write_text('include = "signoff/tiny.limits.toml"\n')
    return ds.load_config(tmp_path / "signoff" / "tiny.toml")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_where_in_either_order(tmp_path, order):
    config = tiny_config(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(TINY_VALUES[::order]) + "\n")
    values, netlists = ds.read_values(tmp_path / "values.csv", config)
    assert netlists == {"configured"}
    open_rows = ds.pending_rows("tiny:spec:open_*  not built\nother:spec:idle  another\n", config)
    assert open_rows == {"open_row"}
    lines = {line.row.name: line for line in ds.row_lines(config, values, open_rows, {})}
    assert (lines["loss"].worst, lines["loss"].where, lines["loss"].status) == ("9.20 dB", "slow (worst of 3)", "met")
    assert (lines["loss"].typical, lines["iso"].typical, lines["open_row"].typical) == ("8.40 dB", "20.6 dB", "")
    assert (lines["iso"].worst, lines["iso"].where) == ("20.1 dB", "fast (worst of 3)")
    # fast is 1 mV outside the band, slow 1 mV inside: fast is worst
    assert (lines["band"].worst, lines["band"].where, lines["band"].status) == ("-41.0 mV", "fast (worst of 3)", "missed")
    # a tie goes to the least place, whatever the order of the file
    assert (lines["tie"].worst, lines["tie"].where) == ("0.300 dB", "tt sample 1 (worst of 3)")
    assert lines["open_row"].status == "open (signoff/pending)"
    assert lines["idle"].status == "not run; stretch, gates nothing"


def test_values_and_report_of_two_runs_fail(tmp_path):
    config = tiny_config(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(TINY_VALUES) + "\n")
    values, _ = ds.read_values(tmp_path / "values.csv", config)
    ds.row_lines(config, values, set(), {"spec.loss": 9.2})
    with pytest.raises(ds.DatasheetError, match="not of one run"):
        ds.row_lines(config, values, set(), {"spec.loss": 8.9})


@pytest.mark.parametrize("line, message", [
    ("nothere,tt,1,dB,configured", "row nothere is not in"),
    ("loss,tt,1,mV,configured", "row loss is in 'mV'"),
    ("loss,tt,abc,dB,configured", "value of loss at tt is not a number"),
    ("loss,slow,8,dB,configured", "row loss has two values at slow"),
])
def test_a_bad_values_line_fails(tmp_path, line, message):
    config = tiny_config(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(TINY_VALUES + [line]) + "\n")
    with pytest.raises(ds.DatasheetError, match=message):
        ds.read_values(tmp_path / "values.csv", config)


# the benches' logs

def test_model_log():
    model = ds.load_model(RUN, CORNERS)
    tt, fast = model["tt"], model["fast"]
    assert list(tt.sweep_pin) == [-30, -18, -12, -8, -5, -2, 0, 3]
    assert len(tt.model_pin) == 21 and tt.model_pin[-1] == 10
    assert tt.p1db_transistor == pytest.approx(-2 + 2 * 0.4 / 0.6, abs=1e-4)
    assert tt.p1db_model == pytest.approx(0.858276, abs=1e-5)
    assert fast.p1db_transistor is None  # the fast sweep rises only 0.8 dB


def test_trimmed_log():
    trimmed = ds.load_trimmed(RUN, CORNERS)
    assert {corner: t.code for corner, t in trimmed.items()} == {"tt": 8, "slow": 6, "fast": 10}
    assert trimmed["slow"].cl[6] == pytest.approx(8.3)
    assert trimmed["slow"].vb[0] == pytest.approx(0.47)


def test_trim_log():
    config = ds.load_config(CONFIG)
    samples = {s.where: s for s in ds.load_trim(RUN, config)}
    assert list(samples) == ["slow sample 1", "slow sample 2", "fast sample 1", "fast sample 2"]
    assert (samples["fast sample 1"].code, samples["fast sample 1"].error_db) == (8, pytest.approx(0.06))
    assert samples["slow sample 2"].error_db is None and "edge" in samples["slow sample 2"].note
    assert samples["fast sample 2"].code is None and "do not rise" in samples["fast sample 2"].note


def test_lo_drive_log():
    powers, losses = ds.load_lo_drive(LO, CORNERS)
    assert list(powers) == [0, 2, 4, 6, 8]
    assert list(losses["slow"]) == pytest.approx([11.3, 10.3, 9.3, 8.3, 7.3])


# the whole datasheet

def png_size(path):
    head = path.read_bytes()[:24]
    assert head[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG"
    return struct.unpack(">II", head[16:24])


# the README's results for the made-up run's rows
CASE_LINES = (
    ("Conversion loss at 18 GHz", (("function", ""),)),
    ("Conversion loss at 6 to 30 GHz", tuple((f"cl_{f}g", f"{f} GHz") for f in (6, 12, 18, 24, 30))),
    ("RF reflection", (("rf_return_loss", ""),)),
    ("LO-to-RF isolation", (("lo_rf_isolation", ""),)),
    ("Bias power", (("bias_power", ""),)),
    ("Trim error", (("trim", ""),)),
    ("Error before trim", (("pretrim", ""),)),
    ("Model against transistors", (("model_agreement", ""),)),
    ("Noise figure", (("noise_figure", ""),)),
    ("Compression", (("compression", ""),)),
    ("Band", (("band", ""),)),
)
README_TEXT = f"# case\n\ntext before\n\n{ds.README_BEGIN}\nold table\n{ds.README_END}\n\ntext after\n"


def write_case(out, readme, case=CASE):
    return ds.write_datasheet(case / "run", case / "lo" / LO.name, out, case / "signoff" / "ossel_mixer.toml",
                              case / "signoff" / "pending", readme_path=readme, readme_lines=CASE_LINES)


def test_the_whole_datasheet(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README_TEXT)
    out = tmp_path / "doc"
    written = write_case(out, readme)
    assert written[-1] == readme
    names = sorted(p.name for p in written[:-1])
    assert names == sorted(p.name for p in out.iterdir())
    assert len([n for n in names if n.endswith(".png")]) == 5
    for path in written:
        if path.suffix == ".png":
            assert png_size(path) == (640, 400)
            assert path.stat().st_size < 60_000
    rows = (out / "datasheet_rows.rst").read_text()
    assert rows.startswith(".. generated by doc/datasheet.py")
    assert "|run| replace:: signoff run signoff/ossel_mixer.toml, extracted core, " in rows
    assert "ending in SIGNOFF OPEN" in rows
    assert "make lo-drive (case_lo_drive), extracted core" in rows
    assert "open (signoff/pending); stretch, gates nothing" in rows  # noise_figure
    assert "\n   * - bias\\_power (locked)\n     - bias power, not run here\n     - at most 120 uW\n     -\n" \
           "     -\n     -\n     - not run\n" in rows
    assert "\n   * - band (project)\n     - a row with both limits\n     - -40 to 40 mV\n     - -2.00 mV\n" \
           "     - 39.0 mV\n" in rows
    trim = (out / "datasheet_trim.rst").read_text()
    assert "   * - slow\n     - 0110\n" in trim
    text = readme.read_text()
    assert text.startswith(f"# case\n\ntext before\n\n{ds.README_BEGIN}\nFrom signoff run signoff/ossel_mixer.toml, ")
    assert text.endswith(f"\n{ds.README_END}\n\ntext after\n")
    assert "| Row | Limit | tt | Worst | Where | Status |\n" in text
    assert "\n| Conversion loss at 6 to 30 GHz | at most 12 dB | 8.00 to 8.40 dB | 9.00 dB | 30 GHz, fast | met |\n" in text
    assert "\n| Band (project) | -40 to 40 mV | -2.00 mV | 39.0 mV | slow | met |\n" in text
    assert "\n| Bias power | at most 120 uW |  |  |  | not run |\n" in text


def first_difference(readme_text, rows_text):
    """The first line where the README's results differ from those rebuilt from the rows table, or None."""
    want = ds.readme_results(ds.parse_rows_rst(rows_text)).splitlines()
    have = ds.readme_block(readme_text).splitlines()
    for number, (wanted, found) in enumerate(itertools.zip_longest(want, have), 1):
        if wanted != found:
            return f"line {number} of the README's results is {found!r}, the rows table gives {wanted!r}"
    return None


def test_readme_results_are_the_datasheet_rows():
    # both committed files; the README's block is regenerated with the rows by make datasheet
    rows = (ROOT / "doc" / "datasheet_rows.rst").read_text()
    readme = (ROOT / "README.md").read_text()
    assert first_difference(readme, rows) is None, first_difference(readme, rows)


def test_a_changed_figure_in_either_file_is_found():
    rows = (ROOT / "doc" / "datasheet_rows.rst").read_text()
    readme = (ROOT / "README.md").read_text()
    # the worst figure of the first README line that shows one row as it is
    name = next(members[0][0] for _, members in ds.README_LINES if len(members) == 1)
    lines = rows.split("\n")
    start = next(k for k, line in enumerate(lines) if line.startswith(f"   * - {name.replace('_', chr(92) + '_')} ("))
    worst = start + (4 if ds.parse_rows_rst(rows).typical else 3)
    lines[worst] = "     - 99.9 dB"
    assert "99.9 dB" in first_difference(readme, "\n".join(lines))
    block = ds.readme_block(readme).split("\n")
    block[4] = block[4][:-1] + "x |"
    changed = ds.readme_with_results(readme, "\n".join(block))
    assert "line 5 of the README's results" in first_difference(changed, rows)


def test_the_rows_table_reads_back_as_written(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README_TEXT)
    write_case(tmp_path / "doc", readme)
    rows = (tmp_path / "doc" / "datasheet_rows.rst").read_text()
    table = ds.parse_rows_rst(rows)
    assert table.typical == "tt" and len(table.rows) == 15
    assert ds.readme_results(table, CASE_LINES) == ds.readme_block(readme.read_text())


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(ds.README_END, ""), "has not one line"),
    (lambda text: text.replace(ds.README_BEGIN, ""), "has not one line"),
    (lambda text: text + ds.README_BEGIN + "\n", "has not one line"),
])
def test_readme_markers_missing_or_twice_fail_and_write_nothing(tmp_path, damage, message):
    readme = tmp_path / "README.md"
    readme.write_text(damage(README_TEXT))
    before = readme.read_text()
    with pytest.raises(ds.DatasheetError, match=message):
        write_case(tmp_path / "doc", readme)
    assert not (tmp_path / "doc").exists()
    assert readme.read_text() == before
    with pytest.raises(ds.DatasheetError, match=message):
        ds.readme_block(before)


def test_missing_readme_or_rows_fails(tmp_path):
    with pytest.raises(ds.DatasheetError, match="README.md is missing"):
        write_case(tmp_path / "doc", tmp_path / "README.md")
    with pytest.raises(ds.DatasheetError, match="names no run"):
        ds.parse_rows_rst("")
    with pytest.raises(ds.DatasheetError, match="holds 0 tables of rows"):
        ds.parse_rows_rst(".. |run| replace:: a run\n")


def test_a_readme_line_must_cover_every_row_once(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README_TEXT)
    write_case(tmp_path / "doc", readme)
    table = ds.parse_rows_rst((tmp_path / "doc" / "datasheet_rows.rst").read_text())
    with pytest.raises(ds.DatasheetError, match="row band is in no line"):
        ds.readme_results(table, CASE_LINES[:-1])
    with pytest.raises(ds.DatasheetError, match="row band is in two lines"):
        ds.readme_results(table, CASE_LINES + (("Band again", (("band", ""),)),))
    with pytest.raises(ds.DatasheetError, match="names row nothere"):
        ds.readme_results(table, CASE_LINES + (("Missing", (("nothere", ""),)),))
    with pytest.raises(ds.DatasheetError, match="different kinds or limits"):
        ds.readme_results(table, CASE_LINES[1:-1] + (("Merged", (("function", ""), ("band", ""))),))


def copy_case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case", ignore=shutil.ignore_patterns("make_cases.py"))
    return tmp_path / "case"


@pytest.mark.parametrize("damage, message", [
    ("run/spec/model/tt/command.log", "model/tt/command.log is missing"),
    ("run/spec/trim/fast_sample_1/command.log", "trim/fast_sample_1/command.log is missing"),
    ("run/spec/conversion/fast/post.log", "conversion/fast/post.log is missing"),
    ("lo/case_lo_drive.sim.lo_drive/spec/lo_drive/tt/post.log", "lo_drive/tt/post.log is missing"),
    ("run/report.json", "report.json is missing"),
])
def test_a_missing_log_writes_nothing(tmp_path, damage, message):
    case = copy_case(tmp_path)
    (case / damage).unlink()
    out = tmp_path / "doc"
    readme = tmp_path / "README.md"
    readme.write_text(README_TEXT)
    with pytest.raises(ds.DatasheetError, match=message):
        write_case(out, readme, case)
    assert not out.exists()
    assert readme.read_text() == README_TEXT


@pytest.mark.parametrize("log, old, new, message", [
    ("model/fast/command.log", "code7_cl_db", "code7_cl", "figure code7_cl_db is missing"),
    ("model/tt/command.log", "code = 8\n", "code = 8.5\n", "code = 8.5 is not a trim code"),
    ("model/slow/command.log", "model_sweep4_cl_db = ", "model_sweep4_cl_db = x", "not a number"),
    ("model/tt/command.log", "p1db_in_dbm", "p1db_other", "no p1db_in_dbm, though the model's loss rises"),
    ("match/tt/post.log", "iso_lo17g_db = ", "iso_lo17g_db = failed #", "iso_lo17g_db is not a number"),
])
def test_a_hole_or_garbled_figure_fails(tmp_path, log, old, new, message):
    case = copy_case(tmp_path)
    path = case / "run" / "spec" / log
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    readme = tmp_path / "README.md"
    readme.write_text(README_TEXT)
    with pytest.raises(ds.DatasheetError, match=message):
        write_case(tmp_path / "doc", readme, case)


def test_the_script_exits_non_zero_with_a_message(tmp_path, capsys):
    assert ds.main([str(tmp_path / "nothing"), str(LO)]) == 1
    assert "datasheet: " in capsys.readouterr().err
