from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from typing import Dict, Iterable, List, Optional, Sequence, Tuple, Union

import numpy as np

__all__ = [
    "RawFileError",
    "Plot",
    "read_raw",
    "parse_raw",
    "read_plot",
    "write_raw",
]

PathLike = Union[str, "os.PathLike[str]"]

_HEADER_RE = re.compile(r"^([A-Za-z][A-Za-z. ]*?)\s*:\s?(.*)$")
# a plot's Title: line also ends the ASCII values block before it
_PLOT_START_RE = re.compile(rb"^Title:", re.MULTILINE)

_KNOWN_FLAGS = {"real", "complex", "padded"}
_SINGLE_KEYS = {"title", "date", "plotname", "flags", "no. variables", "no. points", "dimensions"}


class RawFileError(ValueError):
    def __init__(self, path: PathLike, message: str):
        self.path = os.fspath(path)
        self.reason = message
        super().__init__(f"{self.path}: {message}")


@dataclass
class Plot:
    """Variables lower-cased as ngspice prints them, one data row each; names match case-insensitively."""

    title: str
    plotname: str
    flags: Tuple[str, ...]
    names: List[str]
    types: List[str]
    data: np.ndarray
    date: str = ""
    command: str = ""
    header: Dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def npoints(self) -> int:
        return int(self.data.shape[1])

    @property
    def scale_name(self) -> str:
        return self.names[0]

    @property
    def scale(self) -> np.ndarray:
        return self.data[0]

    def index(self, name: str) -> int:
        key = name.strip().lower()
        for i, n in enumerate(self.names):
            if n == key:
                return i
        raise KeyError(
            f"no variable {name!r} in plot {self.plotname!r}; it has: "
            + ", ".join(self.names)
        )

    def __getitem__(self, name: str) -> np.ndarray:
        return self.data[self.index(name)]

    def __contains__(self, name: object) -> bool:
        if not isinstance(name, str):
            return False
        return name.strip().lower() in self.names

    def get(self, name: str, default=None):
        try:
            return self[name]
        except KeyError:
            return default

    def as_dict(self) -> Dict[str, np.ndarray]:
        """{name: row}; if a name occurs twice the first one wins."""
        out: Dict[str, np.ndarray] = {}
        for i, n in enumerate(self.names):
            out.setdefault(n, self.data[i])
        return out

    def __repr__(self) -> str:
        kind = "complex" if self.is_complex else "real"
        return (
            f"Plot({self.plotname!r}, {kind}, {len(self.names)} variables, "
            f"{self.npoints} points: {', '.join(self.names)})"
        )

    @classmethod
    def from_arrays(
        cls,
        plotname: str,
        columns: Union[Dict[str, Sequence], Sequence[Tuple[str, Sequence]]],
        title: str = "ossel",
        types: Optional[Sequence[str]] = None,
    ) -> "Plot":
        """Build a plot from {name: values} (the first one is the scale)."""
        items = list(columns.items()) if isinstance(columns, dict) else list(columns)
        if not items:
            raise ValueError("a plot needs at least one variable")
        names = [str(n).strip().lower() for n, _ in items]
        arrays = [np.asarray(v) for _, v in items]
        lengths = {a.shape for a in arrays}
        if len(lengths) != 1 or arrays[0].ndim != 1:
            raise ValueError("all variables must be 1-D arrays of one length")
        is_complex = any(np.iscomplexobj(a) for a in arrays)
        data = np.vstack(arrays).astype(complex if is_complex else float)
        if types is None:
            types = [_guess_type(n) for n in names]
        return cls(
            title=title,
            plotname=plotname,
            flags=("complex",) if is_complex else ("real",),
            names=names,
            types=list(types),
            data=data,
        )


def _guess_type(name: str) -> str:
    if name == "time":
        return "time"
    if name == "frequency":
        return "frequency"
    if name.startswith("v("):
        return "voltage"
    if name.startswith("i(") or name.endswith("#branch"):
        return "current"
    return "notype"


class _Reader:
    def __init__(self, path: PathLike, blob: bytes):
        self.path = path
        self.blob = blob
        self.pos = 0
        self._count = 0
        self._count_at = 0

    def fail(self, message: str) -> RawFileError:
        return RawFileError(self.path, message)

    def line_no(self, offset: int) -> int:
        # lines are counted from a remembered offset, so that reading a
        # header line by line stays linear in the file size
        if offset >= self._count_at:
            self._count += self.blob.count(b"\n", self._count_at, offset)
        else:
            self._count = self.blob.count(b"\n", 0, offset)
        self._count_at = offset
        return self._count + 1

    def next_line(self) -> Optional[Tuple[int, str]]:
        """Return (line number, text) and advance, or None at the end."""
        if self.pos >= len(self.blob):
            return None
        start = self.pos
        end = self.blob.find(b"\n", start)
        if end < 0:
            end = len(self.blob)
            self.pos = end
        else:
            self.pos = end + 1
        raw = self.blob[start:end]
        if b"\x00" in raw:
            raise self.fail(
                f"line {self.line_no(start)}: binary bytes where a header line "
                "was expected (garbled file, or not a rawfile)"
            )
        return self.line_no(start), raw.decode("latin-1").rstrip("\r")

    def at_end(self) -> bool:
        return not self.blob[self.pos:].strip()

    def plot(self, number: int) -> Plot:
        where = f"plot {number}"
        header: Dict[str, str] = {}
        names: List[str] = []
        types: List[str] = []
        nvars: Optional[int] = None
        npoints: Optional[int] = None
        section: Optional[str] = None
        in_vars = False

        while True:
            item = self.next_line()
            if item is None:
                if in_vars and nvars is not None and len(names) < nvars:
                    raise self.fail(
                        f"{where}: file ends after {len(names)} of "
                        f"{nvars} variables (truncated)"
                    )
                raise self.fail(
                    f"{where}: file ends before the Values:/Binary: section "
                    "(truncated, or not a rawfile)"
                )
            lineno, line = item
            if in_vars and line[:1] in (" ", "\t") and line.strip():
                tokens = line.split()
                if nvars is not None and len(names) >= nvars:
                    raise self.fail(
                        f"{where}: line {lineno}: more variables listed than "
                        f"No. Variables: {nvars}"
                    )
                if len(tokens) < 3:
                    raise self.fail(
                        f"{where}: line {lineno}: variable line {line.strip()!r} "
                        "should be '<index> <name> <type>'"
                    )
                if tokens[0] != str(len(names)):
                    raise self.fail(
                        f"{where}: line {lineno}: variable index {tokens[0]!r}, "
                        f"expected {len(names)}"
                    )
                names.append(tokens[1].lower())
                types.append(tokens[2])
                continue
            if not in_vars and line[:1] in (" ", "\t") and line.strip():
                raise self.fail(
                    f"{where}: line {lineno}: indented line {line.strip()[:60]!r} "
                    "where a header line was expected (no 'Variables:' line before "
                    "a variable list?)"
                )
            if not line.strip():
                if not header and not in_vars:
                    continue  # blank lines between plots
                raise self.fail(f"{where}: line {lineno}: unexpected empty line in header")
            m = _HEADER_RE.match(line)
            if not m:
                raise self.fail(f"{where}: line {lineno}: unparseable header line {line[:60]!r}")
            key = " ".join(m.group(1).split()).lower()
            value = m.group(2).strip()
            if not header and key != "title":
                raise self.fail(
                    f"{where}: line {lineno}: a plot must start with 'Title:', "
                    f"found {line[:60]!r} (garbled, or not a rawfile)"
                )
            if key in ("values", "binary"):
                if value:
                    raise self.fail(
                        f"{where}: line {lineno}: unexpected text after {m.group(1)}:"
                    )
                section = key
                break
            if key == "variables":
                if nvars is None:
                    raise self.fail(f"{where}: line {lineno}: Variables: before No. Variables:")
                if value:
                    raise self.fail(
                        f"{where}: line {lineno}: unexpected text after Variables:"
                    )
                in_vars = True
                continue
            if in_vars:
                raise self.fail(
                    f"{where}: line {lineno}: header line {line[:60]!r} inside "
                    "the variable list"
                )
            if key in header:
                if key in _SINGLE_KEYS:
                    raise self.fail(f"{where}: line {lineno}: {m.group(1)}: given twice")
                header[key] += "\n" + value  # several Command:/Option: lines
                continue
            header[key] = value
            if key in ("no. variables", "no. points"):
                try:
                    n = int(value)
                except ValueError:
                    raise self.fail(
                        f"{where}: line {lineno}: {m.group(1)}: {value!r} is not an integer"
                    ) from None
                if n < 0:
                    raise self.fail(f"{where}: line {lineno}: {m.group(1)}: {n} is negative")
                if key == "no. variables":
                    if n < 1:
                        raise self.fail(f"{where}: line {lineno}: No. Variables: {n}")
                    nvars = n
                else:
                    npoints = n

        plotname = header.get("plotname", "")
        if plotname:
            where = f"plot {number} ({plotname})"
        if nvars is None:
            raise self.fail(f"{where}: no 'No. Variables:' line in the header")
        if npoints is None:
            raise self.fail(f"{where}: no 'No. Points:' line in the header")
        if not in_vars:
            raise self.fail(f"{where}: no 'Variables:' section in the header")
        if len(names) != nvars:
            raise self.fail(
                f"{where}: header says No. Variables: {nvars} but lists {len(names)}"
            )
        if npoints == 0:
            raise self.fail(
                f"{where}: No. Points: 0, the plot holds no data (an aborted run?)"
            )
        flags = tuple(header.get("flags", "real").lower().split())
        unknown = [f for f in flags if f not in _KNOWN_FLAGS]
        if unknown:
            raise self.fail(f"{where}: unsupported Flags: {' '.join(unknown)}")
        if ("real" in flags) == ("complex" in flags):
            raise self.fail(f"{where}: Flags: must say real or complex, not {' '.join(flags)!r}")
        is_complex = "complex" in flags

        if section == "binary":
            data = self.binary_block(where, nvars, npoints, is_complex)
        else:
            data = self.ascii_block(where, nvars, npoints, is_complex)

        return Plot(
            title=header.get("title", ""),
            plotname=plotname,
            flags=flags,
            names=names,
            types=types,
            data=data,
            date=header.get("date", ""),
            command=header.get("command", ""),
            header=header,
        )

    def binary_block(self, where: str, nvars: int, npoints: int, is_complex: bool) -> np.ndarray:
        width = 16 if is_complex else 8
        per_point = nvars * width
        need = npoints * per_point
        have = len(self.blob) - self.pos
        if have < need:
            raise self.fail(
                f"{where}: binary block cut short: No. Points: {npoints} x "
                f"{nvars} variables needs {need} bytes, the file has {have} "
                f"({have // per_point} whole points) (truncated)"
            )
        raw = np.frombuffer(self.blob, dtype="<f8", count=need // 8, offset=self.pos)
        self.pos += need
        if is_complex:
            raw = raw.reshape(npoints, nvars, 2)
            data = (raw[..., 0] + 1j * raw[..., 1]).T.copy()
        else:
            data = raw.reshape(npoints, nvars).T.copy()
        self.after_block(where)
        return data

    def after_block(self, where: str) -> None:
        rest = self.blob[self.pos:]
        if not rest.strip():
            self.pos = len(self.blob)
            return
        stripped = rest.lstrip(b"\r\n")
        if not _PLOT_START_RE.match(stripped):
            raise self.fail(
                f"{where}: {len(rest)} unexpected bytes after the last point "
                f"(at byte {self.pos}): neither the end of the file nor a new "
                "plot header (garbled, or a wrong No. Points)"
            )

    def ascii_block(self, where: str, nvars: int, npoints: int, is_complex: bool) -> np.ndarray:
        start = self.pos
        m = _PLOT_START_RE.search(self.blob, start)
        end = m.start() if m else len(self.blob)
        block = self.blob[start:end]
        self.pos = end
        try:
            text = block.decode("ascii")
        except UnicodeDecodeError as e:
            raise self.fail(
                f"{where}: line {self.line_no(start + e.start)}: non-ASCII bytes "
                "in the Values: section (garbled)"
            ) from None
        if "_" in text:
            at = start + text.index("_")
            raise self.fail(
                f"{where}: line {self.line_no(at)}: '_' in the Values: section "
                "(garbled)"
            )
        tokens = text.split()
        per_point = nvars + 1
        complete = len(tokens) // per_point
        if len(tokens) < npoints * per_point:
            raise self.fail(
                f"{where}: Values: section has {complete} complete points of the "
                f"{npoints} that No. Points: says ({len(tokens)} numbers for "
                f"{nvars} variables plus an index per point) (truncated)"
            )
        if len(tokens) > npoints * per_point:
            raise self.fail(
                f"{where}: Values: section has {len(tokens)} numbers, more than "
                f"No. Points: {npoints} x ({nvars} variables + index) = "
                f"{npoints * per_point} (garbled, or wrong No. Points/Variables)"
            )
        # ngspice ends every value line with a newline; a file cut inside the
        # last number would otherwise parse as a different number.
        if not text.rstrip(" \t").endswith("\n"):
            raise self.fail(
                f"{where}: file ends in the middle of a line of the Values: "
                "section (truncated)"
            )
        table = np.array(tokens, dtype=object).reshape(npoints, per_point)
        index = table[:, 0]
        expected = np.arange(npoints).astype(str)
        bad = np.nonzero(index.astype(str) != expected)[0]
        if bad.size:
            p = int(bad[0])
            raise self.fail(
                f"{where}: line {self.token_line(start, text, p * per_point)}: "
                f"point index {index[p]!r}, expected {p} (garbled: wrong "
                "variable count or missing values)"
            )
        values = table[:, 1:]
        if is_complex:
            commas = np.char.count(values.astype(str), ",")
            bad = np.argwhere(commas != 1)
            if bad.size:
                p, v = (int(x) for x in bad[0])
                raise self.fail(
                    f"{where}: line {self.token_line(start, text, p * per_point + 1 + v)}: "
                    f"complex value {values[p, v]!r} is not 're,im' (garbled)"
                )
            flat = ",".join(values.ravel().tolist()).split(",")
            numbers = self.to_float(where, flat, start, text, per_point, pairs=True)
            numbers = numbers.reshape(npoints, nvars, 2)
            data = (numbers[..., 0] + 1j * numbers[..., 1]).T.copy()
        else:
            numbers = self.to_float(where, values.ravel().tolist(), start, text, per_point)
            data = numbers.reshape(npoints, nvars).T.copy()
        return data

    def to_float(self, where, tokens, start, text, per_point, pairs=False) -> np.ndarray:
        try:
            return np.array(tokens, dtype=float)
        except ValueError:
            pass
        for k, tok in enumerate(tokens):
            try:
                float(tok)
            except ValueError:
                v = k // 2 if pairs else k
                nv = per_point - 1
                tindex = (v // nv) * per_point + 1 + v % nv
                raise self.fail(
                    f"{where}: line {self.token_line(start, text, tindex)}: "
                    f"{tok!r} is not a number (garbled)"
                ) from None
        raise self.fail(f"{where}: unreadable numbers in the Values: section")

    def token_line(self, start: int, text: str, k: int) -> int:
        """Line number of the k-th whitespace-separated token of the block."""
        for i, m in enumerate(re.finditer(r"\S+", text)):
            if i == k:
                return self.line_no(start + m.start())
        return self.line_no(start + len(text))


def read_raw(path: PathLike) -> List[Plot]:
    """Read every plot of an ngspice rawfile, ASCII or binary.

    Raises :class:`RawFileError` for a missing, empty, truncated or garbled
    file; never returns part of a plot.
    """
    try:
        with open(path, "rb") as fh:
            blob = fh.read()
    except OSError as e:
        raise RawFileError(path, f"cannot read: {e.strerror or e}") from None
    return parse_raw(blob, path)


def parse_raw(blob: bytes, path: PathLike = "<bytes>") -> List[Plot]:
    """:func:`read_raw` on the bytes of a rawfile; ``path`` names it in errors."""
    blob = bytes(blob)
    if not blob.strip():
        raise RawFileError(path, "empty file, no plot")
    reader = _Reader(path, blob)
    plots: List[Plot] = []
    while not reader.at_end():
        plots.append(reader.plot(len(plots) + 1))
    return plots


def read_plot(path: PathLike, name: Optional[str] = None) -> Plot:
    """Read one plot.

    With ``name`` None the file must hold exactly one plot.  Otherwise the
    plot whose Plotname equals ``name`` or starts with it (case-insensitive,
    e.g. ``"transient"`` or ``"AC Analysis"``) is returned; none or several
    such plots raise :class:`RawFileError`.
    """
    plots = read_raw(path)
    if name is None:
        if len(plots) != 1:
            raise RawFileError(
                path,
                f"holds {len(plots)} plots ("
                + ", ".join(repr(p.plotname) for p in plots)
                + "); say which one",
            )
        return plots[0]
    key = name.strip().lower()
    found = [p for p in plots if p.plotname.lower() == key]
    if not found:
        found = [p for p in plots if p.plotname.lower().startswith(key)]
    if len(found) != 1:
        what = "no plot" if not found else f"{len(found)} plots"
        raise RawFileError(
            path,
            f"{what} named {name!r}; plots: "
            + ", ".join(repr(p.plotname) for p in plots),
        )
    return found[0]


def write_raw(path: PathLike, plots: Union[Plot, Iterable[Plot]], binary: bool = True,
              append: bool = False) -> None:
    """Write plots in ngspice's rawfile layout (binary or ASCII)."""
    if isinstance(plots, Plot):
        plots = [plots]
    out = bytearray()
    for plot in plots:
        data = np.asarray(plot.data)
        nvars, npoints = data.shape
        if nvars != len(plot.names) or nvars != len(plot.types):
            raise ValueError("names, types and data rows disagree")
        is_complex = plot.is_complex
        lines = [
            f"Title: {plot.title}",
            f"Date: {plot.date or 'ossel'}",
            f"Command: {plot.command or 'ossel.rawfile'}",
            f"Plotname: {plot.plotname}",
            f"Flags: {'complex' if is_complex else 'real'}",
            f"No. Variables: {nvars}",
            f"No. Points: {npoints}",
            "Variables:",
        ]
        lines += [f"\t{i}\t{n}\t{t}" for i, (n, t) in enumerate(zip(plot.names, plot.types))]
        lines.append("Binary:" if binary else "Values:")
        out += ("\n".join(lines) + "\n").encode("latin-1")
        if binary:
            if is_complex:
                c = data.astype(complex).T
                arr = np.stack([c.real, c.imag], axis=-1)
            else:
                arr = data.astype(float).T
            out += np.ascontiguousarray(arr, dtype="<f8").tobytes()
        else:
            chunks = []
            for p in range(npoints):
                vals = []
                for v in range(nvars):
                    x = data[v, p]
                    if is_complex:
                        vals.append(f"{x.real:.15e},{x.imag:.15e}")
                    else:
                        vals.append(f"{float(x):.15e}")
                chunks.append(f" {p}\t" + "\n\t".join(vals) + "\n\n")
            out += "".join(chunks).encode("ascii")
    with open(path, "ab" if append else "wb") as fh:
        fh.write(bytes(out))
