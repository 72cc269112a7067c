import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from ossel.pick import DEFAULT_CODE, worst_max, worst_min  # noqa: E402
from ossel.ports import IF_FREQUENCY, LO_DBM  # noqa: E402

DOC = ROOT / "doc"
CONFIG = ROOT / "signoff" / "ossel_mixer.toml"
PENDING = ROOT / "signoff" / "pending"
RUN_FOLDER = ROOT / "build" / "signoff" / "ossel_mixer"
LO_DRIVE_FOLDER = ROOT / "build" / "signoff" / "ossel_mixer_lo_drive.sim.lo_drive"

# the points that the benches print (bench/conversion.sp, bench/match.sp, and bench/model.py at the trimmed code)
CONVERSION_GHZ = (6, 12, 18, 24, 30)
MATCH_RF_GHZ = tuple(range(6, 31, 3))  # LO at RF - 1 GHz
IF_GHZ = IF_FREQUENCY / 1e9
CODES = tuple(range(16))

PLOT_INCHES = (6.4, 4.0)  # at 100 dpi: 640 by 400 pixels
PLOT_DPI = 100
CORNER_STYLE = {"tt": ("black", "o"), "slow": ("tab:blue", "s"), "fast": ("tab:red", "^")}


class DatasheetError(Exception):
    """An input that is missing, garbled or inconsistent; the datasheet is not written."""


# printed figures

# as signoff reads a figure: a name, '=', a value, and whatever meas adds after it (from= to=);
# ngspice may put its plot's name in front (tran1.name)
_FIGURE_LINE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def parse_figures(text, source):
    """{name in lower case: [values in the order printed]} of the lines `name = number` of a log.

    Lines without that form are chatter and are ignored. A line of that form whose value is not a
    finite number (`name = abc`, `name = failed`, `name = nan`) raises DatasheetError.
    """
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE_LINE.match(line)
        if not match or match[3].strip() == "bytes.":  # ngspice's memory report, "x = 12 bytes."
            continue
        name, value = match[1].lower(), match[2]
        if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise DatasheetError(f"{source}, line {number}: figure {name} is not a number: {line.strip()!r}")
        found.setdefault(name, []).append(float(value))
    return found


class Figures:
    """The figures of one log, read by name; a missing or ambiguous figure raises DatasheetError."""

    def __init__(self, found, source):
        self.found = found
        self.source = source

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: the bench did not run there, or the run folder is not "
                                 "a whole sign-off run")
        return cls(parse_figures(path.read_text(errors="replace"), path), path)

    def __contains__(self, name):
        return name in self.found

    def optional(self, name):
        values = self.found.get(name)
        if values is None:
            return None
        if len(set(values)) > 1:
            raise DatasheetError(f"{self.source}: figure {name} is printed {len(values)} times with different "
                                 f"values {values}, so which one holds is unknown")
        return values[0]

    def get(self, name):
        value = self.optional(name)
        if value is None:
            raise DatasheetError(f"{self.source}: figure {name} is missing")
        return value

    def series(self, name_of, count=None):
        """[value of name_of(0), name_of(1), ...]: count of them, or all from 0 up with no gap."""
        if count is None:
            pattern = re.compile(re.escape(name_of(999999)).replace("999999", r"(\d+)"))
            indices = sorted(int(m[1]) for m in map(pattern.fullmatch, self.found) if m)
            if not indices:
                raise DatasheetError(f"{self.source}: no figure {name_of('K')} at all")
            count = indices[-1] + 1
        return np.array([self.get(name_of(k)) for k in range(count)])


# rows, limits, pending items and values.csv


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    about: str
    min: float = None
    max: float = None
    stretch: bool = False
    corners: tuple = None
    samples: int = 0
    locked: bool = True

    def limit_text(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g} {self.unit}"
        if self.max is not None:
            return f"at most {self.max:g} {self.unit}"
        if self.min is not None:
            return f"at least {self.min:g} {self.unit}"
        return "none"

    def holds(self, value):
        return (self.min is None or value >= self.min) and (self.max is None or value <= self.max)


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    limits_path: Path
    corners: tuple  # corner names in the order of the limits file
    rows: tuple  # locked rows, then the project's, each in file order

    @property
    def typical(self):
        """The typical corner, the first of the limits file."""
        return self.corners[0]

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise DatasheetError(f"{self.path}: no [[spec]] row {name}, which the datasheet reads its limit from")


def _rows_of(table, source, locked):
    rows = []
    for spec in table.get("spec", []):
        try:
            rows.append(Row(name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""),
                            about=spec.get("about", ""), min=spec.get("min"), max=spec.get("max"),
                            stretch=bool(spec.get("stretch", False)),
                            corners=tuple(spec["corners"]) if "corners" in spec else None,
                            samples=int(spec.get("samples", 0)), locked=locked))
        except KeyError as missing:
            raise DatasheetError(f"{source}: a [[spec]] row has no {missing}") from None
    return rows


def _toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path=CONFIG):
    """The configuration and the limits file it includes: its corners and every [[spec]] row."""
    path = Path(path)
    project = _toml(path)
    if "include" not in project:
        raise DatasheetError(f"{path} includes no limits file, so it has no locked rows")
    limits_path = path.parents[1] / project["include"]  # include paths are from the project's root
    limits = _toml(limits_path)
    corners = tuple(corner["name"] for corner in limits.get("corner", []))
    if not corners:
        raise DatasheetError(f"{limits_path} has no [[corner]]")
    rows = _rows_of(limits, limits_path, True) + _rows_of(project, path, False)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path}: a row name is given twice: {names}")
    return Config(name=project.get("name", path.stem), path=path, limits_path=limits_path,
                  corners=corners, rows=tuple(rows))


def pending_rows(text, config):
    """The rows that signoff/pending lists as open: keys NAME:spec:ROW or NAME:spec, * allowed."""
    open_rows = set()
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()[0].split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(config.name, parts[0]):
            continue  # the project's own items, or another check or configuration
        item = parts[2] if len(parts) > 2 else "*"
        open_rows |= {row.name for row in config.rows if fnmatch.fnmatchcase(row.name, item)}
    return open_rows


def read_values(path, config):
    """{row: {where: value}} from spec/values.csv, and the set of its netlist words."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: not a sign-off run folder")
    rows = {row.name: row for row in config.rows}
    values, netlists = {}, set()
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for number, line in enumerate(reader, 2):
            if len(line) != 5:
                raise DatasheetError(f"{path}, line {number}: {len(line)} fields, not 5")
            name, where, value, unit, netlist = line
            if name not in rows:
                raise DatasheetError(f"{path}, line {number}: row {name} is not in {config.path} or its limits "
                                     "file, so the run is of another configuration")
            if unit != rows[name].unit:
                raise DatasheetError(f"{path}, line {number}: row {name} is in {unit!r}, its limit in "
                                     f"{rows[name].unit!r}")
            if not _NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise DatasheetError(f"{path}, line {number}: value of {name} at {where} is not a number: {value!r}")
            if where in values.setdefault(name, {}):
                raise DatasheetError(f"{path}, line {number}: row {name} has two values at {where}")
            values[name][where] = float(value)
            netlists.add(netlist)
    return values, netlists


def worst(row, at):
    """(where, value) of the worst of {where: value}: the largest for a max limit, the least for a
    min limit, and for a row with both the one furthest outside (or least inside) its band.
    Ties go to the least `where`, whatever the order."""
    if row.min is not None and row.max is not None:
        where, _ = worst_max({w: max(v - row.max, row.min - v) for w, v in at.items()})
        return where, at[where]
    if row.max is not None:
        return worst_max(at)
    if row.min is not None:
        return worst_min(at)
    raise DatasheetError(f"row {row.name} has no limit, so it has no worst value")


@dataclass(frozen=True)
class RowLine:
    row: Row
    worst: str
    where: str
    status: str
    typical: str = ""  # the value at the typical corner, where the row has one


def row_lines(config, values, open_rows, report_figures):
    """One line of the table for each row, the worst checked against report.json's figure."""
    lines = []
    for row in config.rows:
        at = values.get(row.name, {})
        stretch = ["stretch, gates nothing"] if row.stretch else []
        pending = ["open (signoff/pending)"] if row.name in open_rows else []
        typical = at.get(config.typical)
        typical = "" if typical is None else f"{number_text(typical)} {row.unit}"
        if not at:
            lines.append(RowLine(row, "", "", "; ".join((pending or ["not run"]) + stretch)))
            continue
        if row.min is None and row.max is None:
            low, high = min(at.values()), max(at.values())
            lines.append(RowLine(row, f"{number_text(low)} to {number_text(high)} {row.unit}",
                                 f"no limit, {len(at)} values", "; ".join(["measured"] + stretch + pending), typical))
            continue
        where, value = worst(row, at)
        # signoff's own figure for the row is the same worst value, unless the files are of two runs
        key = f"spec.{row.name}"
        if key in report_figures and (row.min is None or row.max is None):
            if not math.isclose(report_figures[key], value, rel_tol=1e-6, abs_tol=1e-12):
                raise DatasheetError(f"row {row.name}: values.csv's worst {value} at {where} is not report.json's "
                                     f"figure {report_figures[key]}, so they are not of one run")
        status = "; ".join(["met" if row.holds(value) else "missed"] + stretch + pending)
        where_text = where if len(at) == 1 else f"{where} (worst of {len(at)})"
        lines.append(RowLine(row, f"{number_text(value)} {row.unit}", where_text, status, typical))
    return lines


def number_text(value):
    """A measured value to three significant digits, trailing zeros kept (8.70, 17.3, 0.871, 9.00)."""
    value = float(value)
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:#.3g}"


# the runs that made the figures


@dataclass(frozen=True)
class Run:
    command: str
    netlist: str
    date: str
    verdict: str = ""
    commit: str = ""

    def caption(self):
        ending = f", ending in SIGNOFF {self.verdict}" if self.verdict else ""
        tree = f" on commit {self.commit}" if self.commit else ""
        return f"{self.command}{tree}, {self.netlist}, {self.date}{ending}"


def _date(path):
    return datetime.fromtimestamp(Path(path).stat().st_mtime, tz=timezone.utc).date().isoformat()


def netlist_of(bench_folders):
    """'extracted core' when every bench folder's cells.spice is Magic's extraction, else 'schematic'."""
    extracted = set()
    for folder in bench_folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            raise DatasheetError(f"{cells} is missing, so the netlist of the run is unknown")
        head = cells.read_text(errors="replace").splitlines()[:5]
        extracted.add(any(line.startswith("*") and "extracted by" in line for line in head))
    if len(extracted) != 1:
        raise DatasheetError(f"the runs in {', '.join(map(str, bench_folders))} mix extracted and schematic netlists")
    return "extracted core" if extracted.pop() else "schematic"


def read_report(run_folder, config):
    """(verdict, {figure: value}) of report.json; a partial run or another configuration is an error."""
    path = Path(run_folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: {run_folder} is not the folder of a whole `signoff run`")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if report.get("name") != config.name:
        raise DatasheetError(f"{path} is of configuration {report.get('name')!r}, not {config.name!r}")
    verdict = report.get("verdict")
    if verdict not in ("PASS", "OPEN", "FAIL"):
        raise DatasheetError(f"{path}: verdict {verdict!r}; the datasheet needs a whole run (PASS, OPEN or FAIL)")
    return verdict, report.get("figures", {})


def lo_drive_run(folder, corners, commit=""):
    """The run of `make lo-drive`, from its folder's name (CONFIG.sim.BENCH) and its files."""
    folder = Path(folder)
    name, _, bench = folder.name.partition(".sim.")
    if bench != "lo_drive":
        raise DatasheetError(f"{folder} is not the folder of a `signoff sim ... lo_drive` run (NAME.sim.lo_drive)")
    values = folder / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values} is missing: the LO drive run has not finished")
    netlist = netlist_of([folder / "spec" / bench / corner for corner in corners])
    return Run(f"make lo-drive ({name})", netlist, _date(values), commit=commit)


# the bench figures behind each plot and table


def _log(run_folder, bench, where, kind):
    return Figures.read(Path(run_folder) / "spec" / bench / where.replace(" ", "_") / f"{kind}.log")


def load_conversion(run_folder, corners):
    """{corner: loss at CONVERSION_GHZ} from the conversion bench, code 1000."""
    return {corner: _log(run_folder, "conversion", corner, "post").series(
        lambda k: f"cl_{CONVERSION_GHZ[k]}g_db", len(CONVERSION_GHZ)) for corner in corners}


def load_match(run_folder, corners):
    """{corner: (S11 at MATCH_RF_GHZ, isolation at LO = RF - 1 GHz)} from the match bench, code 1000."""
    out = {}
    for corner in corners:
        log = _log(run_folder, "match", corner, "post")
        out[corner] = (np.array([log.get(f"s11_{rf}g_db") for rf in MATCH_RF_GHZ]),
                       np.array([log.get(f"iso_lo{rf - IF_GHZ:g}g_db") for rf in MATCH_RF_GHZ]))
    return out


def load_lo_drive(folder, corners):
    """(LO powers in dBm, {corner: loss at 18 GHz}) from the lo_drive bench's cl_lo{P}dbm_db."""
    powers, out = None, {}
    for corner in corners:
        log = Figures.read(Path(folder) / "spec" / "lo_drive" / corner / "post.log")
        found = sorted(int(m[1]) for m in map(re.compile(r"cl_lo(\d+)dbm_db").fullmatch, log.found) if m)
        if powers is None:
            powers = found
        elif found != powers:
            raise DatasheetError(f"{log.source}: LO powers {found} dBm, other corners {powers} dBm")
        if LO_DBM not in found or len(found) < 3:
            raise DatasheetError(f"{log.source}: LO powers {found} dBm; need at least three, {LO_DBM:g} among them")
        out[corner] = np.array([log.get(f"cl_lo{p}dbm_db") for p in found])
    return np.array(powers, dtype=float), out


def _p1db_consistent(log, name, pin, cl, what):
    """The P1dB printed under name, or None where the curve itself rises less than 1 dB."""
    value = log.optional(name)
    rise = cl - cl[0]
    if value is None:
        if np.max(rise) >= 1.0:
            raise DatasheetError(f"{log.source}: no {name}, though the {what} loss rises {np.max(rise):.2f} dB")
        return None
    if not pin[0] <= value <= pin[-1]:
        raise DatasheetError(f"{log.source}: {name} = {value} lies outside the {what} sweep {pin[0]} to {pin[-1]} dBm")
    return value


@dataclass(frozen=True)
class Compression:
    sweep_pin: np.ndarray
    sweep_cl: np.ndarray
    model_pin: np.ndarray
    model_cl: np.ndarray
    p1db_model: float  # None where the model's loss rises less than 1 dB over its sweep
    p1db_transistor: float  # likewise for the transistor sweep


def load_model(run_folder, corners):
    """{corner: Compression} from the model bench."""
    out = {}
    for corner in corners:
        log = _log(run_folder, "model", corner, "command")
        log.get("cl18_error_db")  # the model bench ran to its end
        curves = []
        for prefix in ("sweep", "model_sweep"):
            pin = log.series(lambda k: f"{prefix}{k}_pin_dbm")
            cl = log.series(lambda k: f"{prefix}{k}_cl_db", len(pin))
            if len(pin) < 3 or np.any(np.diff(pin) <= 0):
                raise DatasheetError(f"{log.source}: {prefix} input powers {list(pin)} do not rise over three points")
            curves.append((pin, cl))
        (sweep_pin, sweep_cl), (model_pin, model_cl) = curves
        if f"sweep{len(sweep_pin)}_cl_db" in log or f"model_sweep{len(model_pin)}_cl_db" in log:
            raise DatasheetError(f"{log.source}: a sweep has more losses than input powers")
        out[corner] = Compression(sweep_pin, sweep_cl, model_pin, model_cl,
                                  _p1db_consistent(log, "p1db_in_dbm", model_pin, model_cl, "model's"),
                                  _p1db_consistent(log, "p1db_transistor_dbm", sweep_pin, sweep_cl, "transistor"))
    return out


@dataclass(frozen=True)
class Trimmed:
    vb: np.ndarray  # each code's gate bias (V), no mismatch
    cl: np.ndarray  # the model's loss at 18 GHz at each code (dB)
    code: int


def _code(log):
    value = log.get("code")
    if value != int(value) or int(value) not in CODES:
        raise DatasheetError(f"{log.source}: code = {value} is not a trim code 0 to {CODES[-1]}")
    return int(value)


def load_trimmed(run_folder, corners):
    """{corner: Trimmed} from the model bench, which trims each corner and reruns the decks at that code."""
    out = {}
    for corner in corners:
        log = _log(run_folder, "model", corner, "command")
        vb = log.series(lambda k: f"code{k}_vb_v", len(CODES))
        if np.any(np.diff(vb) <= 0):
            raise DatasheetError(f"{log.source}: code voltages do not rise strictly: {list(vb)}")
        out[corner] = Trimmed(vb, log.series(lambda k: f"code{k}_cl_db", len(CODES)), _code(log))
        log.get("cl_worst_db")  # the transistor decks at that code ran to their end
    return out


@dataclass(frozen=True)
class TrimSample:
    where: str
    code: int = None  # None: no trim figure, for the reason in `note`
    code_vb: float = None
    best_vb: float = None
    error_db: float = None
    pretrim_error_db: float = None
    note: str = ""


def trim_samples(config):
    """The places where the trim bench runs: the trim row's corners, each with its samples."""
    row = config.row("trim")
    corners = row.corners or config.corners
    if row.samples < 1:
        raise DatasheetError(f"{config.limits_path}: row trim has no samples")
    return [f"{corner} sample {k}" for corner in corners for k in range(1, row.samples + 1)]


def load_trim(run_folder, config):
    """[TrimSample] from the trim bench, one for each corner and mismatch sample of the trim row."""
    out = []
    for where in trim_samples(config):
        log = _log(run_folder, "trim", where, "command")
        rising = log.get("rising")
        if rising == 0:
            out.append(TrimSample(where, note="code voltages do not rise strictly: no trim"))
            continue
        if rising != 1:
            raise DatasheetError(f"{log.source}: rising = {rising}, not 0 or 1")
        code = _code(log)
        best_vb = log.get("best_vb_v")
        code_vb = log.get(f"code{code}_vb_v")
        if "error_db" not in log:
            out.append(TrimSample(where, code, code_vb, best_vb,
                                  note="best bias within 10 mV of the fitted axis's edge: no figure"))
            continue
        out.append(TrimSample(where, code, code_vb, best_vb, log.get("error_db"), log.get("pretrim_error_db")))
    return out


# plots


def _pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is not installed: pip install -r requirements.txt") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _figure(title, run, panels=1):
    plt = _pyplot()
    fig, axes = plt.subplots(1, panels, figsize=PLOT_INCHES, dpi=PLOT_DPI)
    fig.suptitle(f"{title}\n" + textwrap.fill(run.caption(), 100), fontsize=9)
    for ax in np.atleast_1d(axes):
        ax.grid(True, color="0.85", linewidth=0.6)
        ax.tick_params(labelsize=8)
    return plt, fig, axes


def _save(plt, fig, path):
    """The figure as a PNG of 128 colours, which keeps a plot of a few curves to about 25 kB."""
    from io import BytesIO

    from PIL import Image  # Pillow comes with matplotlib

    fig.tight_layout()
    buffer = BytesIO()
    fig.savefig(buffer, dpi=PLOT_DPI, format="png")
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128, method=Image.Quantize.MEDIANCUT).save(
        path, format="png", optimize=True)
    return Path(path)


def _limit(ax, value, text, horizontal=True):
    line = ax.axhline if horizontal else ax.axvline
    line(value, color="tab:orange", linestyle="--", linewidth=1.2, label=text)


def plot_cl_frequency(losses, limit_db, run, path):
    """Conversion loss against RF frequency at each corner, with the limit."""
    plt, fig, ax = _figure("Conversion loss against RF frequency, code 1000", run)
    for corner, cl in losses.items():
        color, marker = CORNER_STYLE.get(corner, ("0.4", "x"))
        ax.plot(CONVERSION_GHZ, cl, color=color, marker=marker, label=corner)
    _limit(ax, limit_db, f"limit, at most {limit_db:g} dB")
    ax.set_xlabel(f"RF frequency (GHz); LO at RF - {IF_GHZ:g} GHz, {LO_DBM:g} dBm; IF {IF_GHZ:g} GHz", fontsize=8)
    ax.set_ylabel("conversion loss (dB)", fontsize=8)
    ax.set_xticks(CONVERSION_GHZ)
    ax.legend(fontsize=8)
    return _save(plt, fig, path)


def plot_match(match, s11_limit_db, iso_limit_db, run, path):
    """RF reflection against RF frequency and LO-to-RF isolation against LO frequency, with limits."""
    title = f"RF reflection and LO-to-RF isolation, code 1000, LO {LO_DBM:g} dBm"
    plt, fig, (left, right) = _figure(title, run, panels=2)
    lo_ghz = [rf - IF_GHZ for rf in MATCH_RF_GHZ]
    for corner, (s11, iso) in match.items():
        color, marker = CORNER_STYLE.get(corner, ("0.4", "x"))
        left.plot(MATCH_RF_GHZ, s11, color=color, marker=marker, label=corner)
        right.plot(lo_ghz, iso, color=color, marker=marker, label=corner)
    _limit(left, s11_limit_db, f"limit, at most {s11_limit_db:g} dB")
    _limit(right, iso_limit_db, f"limit, at least {iso_limit_db:g} dB")
    left.set_xlabel("RF frequency (GHz), LO at RF - 1 GHz", fontsize=8)
    left.set_ylabel("RF reflection S11 (dB)", fontsize=8)
    right.set_xlabel("LO frequency (GHz)", fontsize=8)
    right.set_ylabel("LO-to-RF isolation (dB)", fontsize=8)
    left.legend(fontsize=7, loc="lower left")  # clear of the limit line at the top
    right.legend(fontsize=7)
    return _save(plt, fig, path)


def plot_cl_code(trimmed, run, path):
    """The model's loss at 18 GHz against trim code at each corner, each trimmed code marked."""
    plt, fig, ax = _figure("Model conversion loss at 18 GHz against trim code, no mismatch", run)
    for corner, t in trimmed.items():
        color, marker = CORNER_STYLE.get(corner, ("0.4", "x"))
        ax.plot(CODES, t.cl, color=color, marker=marker, markersize=4,
                label=f"{corner}, trimmed code {t.code:04b} ({t.vb[t.code]:.3f} V)")
        ax.plot([t.code], [t.cl[t.code]], linestyle="none", marker="o", markersize=11,
                markerfacecolor="none", markeredgecolor=color, markeredgewidth=1.5)
    ax.axvline(DEFAULT_CODE, color="0.5", linestyle=":", linewidth=1, label=f"default code {DEFAULT_CODE:04b}")
    ax.set_xticks(CODES)
    ax.set_xlabel("trim code TRIM3..TRIM0 (binary value)", fontsize=8)
    ax.set_ylabel("model conversion loss at 18 GHz (dB)", fontsize=8)
    ax.legend(fontsize=7)
    return _save(plt, fig, path)


def plot_cl_lo_power(powers, losses, limit_db, run, path):
    """Conversion loss at 18 GHz against LO power at each corner, with the limit."""
    plt, fig, ax = _figure("Conversion loss at 18 GHz against LO power, code 1000", run)
    for corner, cl in losses.items():
        color, marker = CORNER_STYLE.get(corner, ("0.4", "x"))
        ax.plot(powers, cl, color=color, marker=marker, label=corner)
    _limit(ax, limit_db, f"limit, at most {limit_db:g} dB")
    ax.axvline(LO_DBM, color="0.5", linestyle=":", linewidth=1, label=f"LO {LO_DBM:g} dBm, nominal")
    ax.set_xticks(powers)
    ax.set_xlabel("LO power (dBm), LO 17 GHz, RF 18 GHz", fontsize=8)
    ax.set_ylabel("conversion loss (dB)", fontsize=8)
    ax.legend(fontsize=8)
    return _save(plt, fig, path)


def plot_compression(model, limit_dbm, run, path):
    """Rise of the loss over its small-signal value at 18 GHz: the model as lines, the transistors as points."""
    plt, fig, ax = _figure("Compression at 18 GHz, code 1000: model (lines), transistors (points)", run)

    def p1db_text(value):
        return "no P1dB in the sweep" if value is None else f"P1dB {value:.2f} dBm"

    for corner, c in model.items():
        color, marker = CORNER_STYLE.get(corner, ("0.4", "x"))
        shown = c.model_pin >= -12.0
        ax.plot(c.model_pin[shown], (c.model_cl - c.model_cl[0])[shown], color=color, linewidth=1.2,
                label=f"{corner} model, {p1db_text(c.p1db_model)}")
        shown = c.sweep_pin >= -12.0
        ax.plot(c.sweep_pin[shown], (c.sweep_cl - c.sweep_cl[0])[shown], color=color, marker=marker,
                linestyle="none", markersize=5, markerfacecolor="none",
                label=f"{corner} transistors, {p1db_text(c.p1db_transistor)}")
    ax.axhline(1.0, color="0.5", linewidth=0.6, linestyle=":")
    _limit(ax, limit_dbm, f"stretch limit, P1dB at least {limit_dbm:g} dBm", horizontal=False)
    ax.set_xlabel("RF input power (dBm), LO 17 GHz at 4 dBm", fontsize=8)
    ax.set_ylabel("loss above its value at -30 dBm (dB)", fontsize=8)
    ax.legend(fontsize=6.5)
    return _save(plt, fig, path)


# tables

GENERATED = ".. generated by doc/datasheet.py from the run folder {source}; do not edit"


def _rst_text(text):
    """Text with reST's inline markup escaped, so that a row's name or words show as written."""
    return re.sub(r"([\\*`|_])", r"\\\1", str(text))


def _list_table(title, header, body, widths):
    """A list-table; the title may hold substitutions, the cells are shown as written."""
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        cells = [_rst_text(cell) for cell in cells]
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


@dataclass(frozen=True)
class TableRow:
    """One row of the rows table, each cell as written."""
    name: str
    kind: str  # locked or project, then ", stretch" for a stretch row
    about: str
    limit: str
    typical: str
    worst: str
    where: str
    status: str


@dataclass(frozen=True)
class RowsTable:
    run: str  # the caption of the sign-off run
    typical: str  # the typical corner; empty for a table written before it had that column
    rows: tuple


def rows_table(config, lines, run):
    rows = []
    for line in lines:
        row = line.row
        kind = "locked" if row.locked else "project"
        if row.stretch:
            kind += ", stretch"
        rows.append(TableRow(row.name, kind, row.about, row.limit_text(), line.typical, line.worst, line.where,
                             line.status))
    return RowsTable(run.caption(), config.typical, tuple(rows))


def _rows_header(typical):
    middle = [f"At {typical}"] if typical else []
    return ["Row", "What", "Limit"] + middle + ["Worst", "Where", "Status"]


def rows_rst(table, config, lo_run, run_folder):
    """datasheet_rows.rst: the runs' captions as substitutions, then one table line for each row."""
    body = [[f"{row.name} ({row.kind})", row.about, row.limit, row.typical, row.worst, row.where, row.status]
            for row in table.rows]
    out = [GENERATED.format(source=Path(run_folder).name), "",
           ".. the runs, named in the captions of doc/datasheet.rst and in datasheet_trim.rst", "",
           f".. |run| replace:: {table.run}",
           f".. |lo_drive_run| replace:: {lo_run.caption()}", ""]
    out += _list_table(f"Rows of {config.limits_path.name} (locked) and {config.path.name} (project), from |run|",
                       _rows_header(table.typical), body, [14, 30, 11, 9, 9, 12, 15])
    return "\n".join(out) + "\n"


def parse_rows_rst(text, source="doc/datasheet_rows.rst"):
    """The RowsTable that rows_rst wrote, read back from its text."""
    run = re.search(r"^\.\. \|run\| replace:: (.+)$", text, re.MULTILINE)
    if run is None:
        raise DatasheetError(f"{source} names no run (no |run| substitution)")
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.startswith(".. list-table:: Rows of ")]
    if len(starts) != 1:
        raise DatasheetError(f"{source} holds {len(starts)} tables of rows, not one")
    cells = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("   * -"):
            cells.append([])
        elif not line.startswith("     -"):
            if cells:
                break
            continue
        cells[-1].append(re.sub(r"\\(.)", r"\1", line[6:].strip()))
    if not cells:
        raise DatasheetError(f"{source}: the table of rows is empty")
    header, body = cells[0], cells[1:]
    typical = header[3][3:] if len(header) == 7 and header[3].startswith("At ") else ""
    if header != _rows_header(typical):
        raise DatasheetError(f"{source}: the table's header {header} is not one that doc/datasheet.py writes")
    rows = []
    for number, row in enumerate(body, 1):
        if len(row) != len(header):
            raise DatasheetError(f"{source}: row {number} of the table has {len(row)} cells, not {len(header)}")
        if not typical:
            row.insert(3, "")
        name = re.fullmatch(r"(\S+) \((.+)\)", row[0])
        if name is None:
            raise DatasheetError(f"{source}: {row[0]!r} is not a row's name and kind")
        rows.append(TableRow(name[1], name[2], *row[1:]))
    return RowsTable(run[1], typical, tuple(rows))


# the README's results table

README = ROOT / "README.md"
README_BEGIN = "<!-- results: generated by doc/datasheet.py from the run named below; do not edit -->"
README_END = "<!-- end of results -->"


def _members(*names, **labelled):
    return tuple((name, "") for name in names) + tuple(labelled.items())


# each line of the README's table and the rows it merges; a member's label goes before its Where
README_LINES = (
    ("Conversion loss at 18 GHz", _members("function_typical", "function")),
    ("Conversion loss at 18 GHz with mismatch", _members("function_mismatch")),
    ("Conversion loss at 6, 12, 18, 24 and 30 GHz", _members(**{f"cl_{f}g": f"{f} GHz" for f in CONVERSION_GHZ})),
    ("Flatness over those five points", _members("cl_flatness")),
    ("RF reflection, 6 to 30 GHz, LO applied", _members("rf_return_loss")),
    ("LO-to-RF isolation, LO 5 to 29 GHz", _members("lo_rf_isolation")),
    ("Bias generator power", _members("bias_power")),
    ("Bias start-up, the worse of ramp and zero-current state", _members("bias_startup")),
    ("Trim error after trim at 18 GHz, from the model", _members("trim")),
    ("Error before trim, at code 1000", _members("pretrim")),
    ("Model against transistors at 18 GHz, at biases the fit did not use", _members("model_agreement")),
    ("DSB noise figure at 18 GHz, estimate from frozen LO phases", _members("noise_figure")),
    ("Input 1 dB compression, from the model", _members("compression")),
    ("Model's input P1dB less the transistors', 18 GHz", _members("compression_model")),
    ("Peak voltage on any cell terminal pair, LO at 7 dBm", _members("device_voltage")),
    ("LO reflection at 5, 17 and 29 GHz", _members("lo_return_loss")),
    ("Conversion loss at the trimmed code", _members(**{f"trimmed_cl_{f}g": f"{f} GHz" for f in CONVERSION_GHZ})),
    ("Flatness at the trimmed code", _members("trimmed_cl_flatness")),
    ("RF reflection at the trimmed code", _members("trimmed_rf_return_loss")),
    ("LO-to-RF isolation at the trimmed code", _members("trimmed_lo_rf_isolation")),
    ("Drain wire resistance of D1 and D4", _members(drain1_path="D1", drain4_path="D4")),
    ("Drain wire resistance of D2 and D3", _members(drain2_path="D2", drain3_path="D3")),
    ("Gate wire resistance of G1 to G4", _members(**{f"gate{n}_path": f"G{n}" for n in range(1, 5)})),
    ("Source wire resistance of each cell, the others open",
     _members(**{f"source{n}_path": f"cell {n}" for n in range(1, 5)})),
    ("Return resistance shared by the cells and Cbyp", _members("shared_return")),
)


def _figure_of(text, source):
    """(value, number as written, unit) of a figure such as '9.62 dB'."""
    match = re.fullmatch(r"(\S+)(?: (.+))?", text)
    if match is None or not _NUMBER.fullmatch(match[1]):
        raise DatasheetError(f"{source}: {text!r} is not one figure")
    return float(match[1]), match[1], match[2] or ""


def _readme_line(label, members, typical):
    rows = [row for row, _ in members]
    if len({row.kind.split(",")[0] for row in rows}) != 1 or len({row.limit for row in rows}) != 1:
        raise DatasheetError(f"README line {label!r} merges rows of different kinds or limits")
    if rows[0].kind.startswith("project"):
        label += " (project)"
    statuses = {row.status for row in rows}
    status = statuses.pop() if len(statuses) == 1 else " / ".join(
        f"{name or row.name} {row.status}" for row, name in members)
    if len(rows) == 1:
        chosen, name = members[0]
    else:
        if rows[0].limit.startswith("at most "):
            pick = max
        elif rows[0].limit.startswith("at least "):
            pick = min
        else:
            raise DatasheetError(f"README line {label!r} merges rows whose limit {rows[0].limit!r} has no worst side")
        figures = [_figure_of(row.worst, f"row {row.name}")[0] for row in rows]
        chosen, name = members[figures.index(pick(figures))]
    where = re.sub(r" \(worst of \d+\)$", "", chosen.where)
    if name and where:
        where = f"{name}, {where}"
    cells = [label, rows[0].limit]
    if typical:
        cells.append(_typical_of(label, rows))
    return cells + [chosen.worst, where, status]


def _typical_of(label, rows):
    texts = [row.typical for row in rows]
    if not any(texts):
        return ""
    if not all(texts):
        raise DatasheetError(f"README line {label!r} merges rows with and without a typical figure")
    if len(set(texts)) == 1:
        return texts[0]
    figures = [_figure_of(text, f"README line {label!r}") for text in texts]
    if len({unit for _, _, unit in figures}) != 1:
        raise DatasheetError(f"README line {label!r} merges figures in different units")
    low, high = min(figures), max(figures)
    return f"{low[1]} to {high[1]} {low[2]}".rstrip()


def readme_results(table, lines=README_LINES):
    """The README's results table, the text between its markers, from the rows table alone."""
    by_name = {row.name: row for row in table.rows}
    named = [name for _, members in lines for name, _ in members]
    for name in named:
        if name not in by_name:
            raise DatasheetError(f"the README's results table names row {name}, which the rows table lacks")
        if named.count(name) > 1:
            raise DatasheetError(f"row {name} is in two lines of the README's results table")
    for name in by_name:
        if name not in named:
            raise DatasheetError(f"row {name} is in no line of the README's results table")
    header = ["Row", "Limit"] + ([table.typical] if table.typical else []) + ["Worst", "Where", "Status"]
    body = [_readme_line(label, [(by_name[name], member) for name, member in members], table.typical)
            for label, members in lines]
    out = [f"From {table.run}, as in doc/datasheet_rows.rst.", "",
           "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |" for cells in body]
    return "\n".join(out + [""]) + "\n"


def _markers(lines, source):
    begins = [k for k, line in enumerate(lines) if line == README_BEGIN]
    ends = [k for k, line in enumerate(lines) if line == README_END]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise DatasheetError(f"{source} has not one line {README_BEGIN!r} followed by one line {README_END!r}")
    return begins[0], ends[0]


def readme_block(text, source="README.md"):
    """The text between the README's results markers."""
    lines = text.split("\n")
    begin, end = _markers(lines, source)
    return "".join(line + "\n" for line in lines[begin + 1:end])


def readme_with_results(text, block, source="README.md"):
    """The README's text with block between its results markers, the rest as it was."""
    lines = text.split("\n")
    begin, end = _markers(lines, source)
    return "\n".join(lines[:begin + 1] + block.split("\n")[:-1] + lines[end:])


def trim_rst(trimmed, samples, run_folder):
    """datasheet_trim.rst: each corner's trimmed code, and the trim of each mismatch sample."""
    first = [[corner, f"{t.code:04b}", f"{t.vb[t.code]:.3f}", number_text(t.cl[t.code]),
              number_text(t.cl[DEFAULT_CODE])] for corner, t in trimmed.items()]
    second = []
    for s in samples:
        if s.code is None:
            second.append([s.where, "", "", "", "", "", s.note])
        elif s.error_db is None:
            second.append([s.where, f"{s.code:04b}", f"{s.code_vb:.3f}", f"{s.best_vb:.3f}", "", "", s.note])
        else:
            second.append([s.where, f"{s.code:04b}", f"{s.code_vb:.3f}", f"{s.best_vb:.3f}",
                           number_text(s.error_db), number_text(s.pretrim_error_db), ""])
    out = [GENERATED.format(source=Path(run_folder).name), ""]
    out += _list_table("Trimmed code of each corner, no mismatch (model bench of |run|)",
                       ["Corner", "Code", "VB at the code (V)", "Model loss at 18 GHz, trimmed (dB)",
                        "Model loss at code 1000 (dB)"], first, [12, 10, 16, 22, 18])
    out.append("")
    out += _list_table("Trim of each mismatch sample (trim bench of |run|): loss above the best continuous bias",
                       ["Sample", "Code", "VB at the code (V)", "Best bias (V)", "Error after trim (dB)",
                        "Error at code 1000 (dB)", "Note"], second, [14, 8, 12, 11, 12, 12, 25])
    return "\n".join(out) + "\n"


# the whole datasheet


def _single_limit(config, names, side):
    limits = {getattr(config.row(name), side) for name in names}
    if len(limits) != 1 or None in limits:
        raise DatasheetError(f"rows {', '.join(names)} do not share one {side} limit ({limits}), which the plot draws")
    return limits.pop()


def write_datasheet(run_folder, lo_folder, out_folder, config_path=CONFIG, pending_path=PENDING, *, readme_path,
                    readme_lines=README_LINES, commit=""):
    """Read and check every input, then write the plots, the tables and the README's results; the paths written."""
    config = load_config(config_path)
    run_folder, lo_folder, out_folder = Path(run_folder), Path(lo_folder), Path(out_folder)
    readme_path = Path(readme_path)
    if not readme_path.is_file():
        raise DatasheetError(f"{readme_path} is missing")
    readme = readme_path.read_text()
    readme_block(readme, readme_path)
    if not Path(pending_path).is_file():
        raise DatasheetError(f"{pending_path} is missing")
    open_rows = pending_rows(Path(pending_path).read_text(), config)
    verdict, report_figures = read_report(run_folder, config)
    values, netlists = read_values(run_folder / "spec" / "values.csv", config)
    corners = config.corners

    conversion = load_conversion(run_folder, corners)
    match = load_match(run_folder, corners)
    model = load_model(run_folder, corners)
    trimmed = load_trimmed(run_folder, corners)
    samples = load_trim(run_folder, config)
    powers, lo_losses = load_lo_drive(lo_folder, corners)

    netlist = netlist_of([run_folder / "spec" / bench / corner for bench in ("conversion", "match")
                          for corner in corners])
    if netlists - {"configured"}:
        netlist += f" ({', '.join(sorted(netlists))} netlists in values.csv)"
    run = Run(f"signoff run {config.path.parent.name}/{config.path.name}", netlist,
              _date(run_folder / "report.json"), verdict, commit)
    lo_run = lo_drive_run(lo_folder, corners, commit)
    lines = row_lines(config, values, open_rows, report_figures)
    cl_limit = _single_limit(config, [f"cl_{f}g" for f in CONVERSION_GHZ] + ["function"], "max")
    table = rows_table(config, lines, run)
    tables = {"datasheet_rows.rst": rows_rst(table, config, lo_run, run_folder),
              "datasheet_trim.rst": trim_rst(trimmed, samples, run_folder)}
    # the README's results are rebuilt from the rows table's text alone, so that a test can do the same
    if parse_rows_rst(tables["datasheet_rows.rst"]) != table:
        raise DatasheetError("the rows table does not read back as written")
    readme = readme_with_results(readme, readme_results(table, readme_lines), readme_path)

    out_folder.mkdir(parents=True, exist_ok=True)
    written = [
        plot_cl_frequency(conversion, cl_limit, run, out_folder / "datasheet_cl_frequency.png"),
        plot_cl_code(trimmed, run, out_folder / "datasheet_cl_code.png"),
        plot_match(match, config.row("rf_return_loss").max, config.row("lo_rf_isolation").min, run,
                   out_folder / "datasheet_match.png"),
        plot_cl_lo_power(powers, lo_losses, cl_limit, lo_run, out_folder / "datasheet_cl_lo_power.png"),
        plot_compression(model, config.row("compression").min, run, out_folder / "datasheet_compression.png"),
    ]
    for name, text in tables.items():
        (out_folder / name).write_text(text)
        written.append(out_folder / name)
    readme_path.write_text(readme)
    return written + [readme_path]


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots and tables and the README's results, "
                                                 "from a whole sign-off run and the LO drive run.")
    parser.add_argument("run_folder", nargs="?", default=RUN_FOLDER, type=Path,
                        help="folder of `signoff run signoff/ossel_mixer.toml` (default %(default)s)")
    parser.add_argument("lo_drive_folder", nargs="?", default=LO_DRIVE_FOLDER, type=Path,
                        help="folder of `make lo-drive` (default %(default)s)")
    parser.add_argument("--commit", default="",
                        help="the commit of the tree that both runs were made on, which the captions name")
    args = parser.parse_args(argv)
    try:
        written = write_datasheet(args.run_folder, args.lo_drive_folder, DOC, readme_path=README, commit=args.commit)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
